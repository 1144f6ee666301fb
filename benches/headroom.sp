* headroom: least Vds - Vdsat of the signal-path devices of tia_top, in normal mode (review R5)
* At trim codes 0000/0000, 1000/1000 and 1111/1111 (the master current at 0.64, 1.00 and 1.315 of
* nominal), each an operating point; the log lists each device's |Vds| - |Vdsat| (PSP's vdss) and the
* least at each code; the figure vds_margin_mv is the least over all three codes.
* The devices are written out one by one: ngspice cannot build an @device[param] name from a loop
* variable (both $d[vds] and ${d}[vds] fail), so no foreach over a list serves here.
* Signal-path devices: the pre-amp's M1, M2, M3, M4 and its cascode MC, M5, M6; the Cherry-Hooper's
* MG1, MP1, MG2, MP2; the buffer's M1 and its load MP1.
.param code_c=8 code_f=8 test=0 ramp=0
.include fixtures/tia_fixture.inc
.include fixtures/pads_idle.inc

.control
set num_threads=1
* both supplies as this run sets them (a crossing may set VDDA and VDDO apart)
op
let vdda_v = v(vdda_b)
let vddo_v = v(vddo_b)
print vdda_v
print vddo_v
set least = 10
foreach code 0 8 15
  alterparam code_c = $code
  alterparam code_f = $code
  reset
  op
  let worst = 10
  let m = abs(@n.xdut.xcore.xpa.xm1.nsg13_lv_pmos[vds]) - abs(@n.xdut.xcore.xpa.xm1.nsg13_lv_pmos[vdss])
  echo margin $code xm1 in xcore.xpa: $&m V
  if m < worst
    let worst = m
  end
  let m = abs(@n.xdut.xcore.xpa.xm2.nsg13_lv_pmos[vds]) - abs(@n.xdut.xcore.xpa.xm2.nsg13_lv_pmos[vdss])
  echo margin $code xm2 in xcore.xpa: $&m V
  if m < worst
    let worst = m
  end
  let m = abs(@n.xdut.xcore.xpa.xm3.nsg13_lv_nmos[vds]) - abs(@n.xdut.xcore.xpa.xm3.nsg13_lv_nmos[vdss])
  echo margin $code xm3 in xcore.xpa: $&m V
  if m < worst
    let worst = m
  end
  let m = abs(@n.xdut.xcore.xpa.xm4.nsg13_lv_nmos[vds]) - abs(@n.xdut.xcore.xpa.xm4.nsg13_lv_nmos[vdss])
  echo margin $code xm4 in xcore.xpa: $&m V
  if m < worst
    let worst = m
  end
  let m = abs(@n.xdut.xcore.xpa.xmc.nsg13_lv_nmos[vds]) - abs(@n.xdut.xcore.xpa.xmc.nsg13_lv_nmos[vdss])
  echo margin $code xmc in xcore.xpa: $&m V
  if m < worst
    let worst = m
  end
  let m = abs(@n.xdut.xcore.xpa.xm5.nsg13_lv_nmos[vds]) - abs(@n.xdut.xcore.xpa.xm5.nsg13_lv_nmos[vdss])
  echo margin $code xm5 in xcore.xpa: $&m V
  if m < worst
    let worst = m
  end
  let m = abs(@n.xdut.xcore.xpa.xm6.nsg13_lv_pmos[vds]) - abs(@n.xdut.xcore.xpa.xm6.nsg13_lv_pmos[vdss])
  echo margin $code xm6 in xcore.xpa: $&m V
  if m < worst
    let worst = m
  end
  let m = abs(@n.xdut.xcore.xch.xmg1.nsg13_lv_nmos[vds]) - abs(@n.xdut.xcore.xch.xmg1.nsg13_lv_nmos[vdss])
  echo margin $code xmg1 in xcore.xch: $&m V
  if m < worst
    let worst = m
  end
  let m = abs(@n.xdut.xcore.xch.xmp1.nsg13_lv_pmos[vds]) - abs(@n.xdut.xcore.xch.xmp1.nsg13_lv_pmos[vdss])
  echo margin $code xmp1 in xcore.xch: $&m V
  if m < worst
    let worst = m
  end
  let m = abs(@n.xdut.xcore.xch.xmg2.nsg13_lv_nmos[vds]) - abs(@n.xdut.xcore.xch.xmg2.nsg13_lv_nmos[vdss])
  echo margin $code xmg2 in xcore.xch: $&m V
  if m < worst
    let worst = m
  end
  let m = abs(@n.xdut.xcore.xch.xmp2.nsg13_lv_pmos[vds]) - abs(@n.xdut.xcore.xch.xmp2.nsg13_lv_pmos[vdss])
  echo margin $code xmp2 in xcore.xch: $&m V
  if m < worst
    let worst = m
  end
  let m = abs(@n.xdut.xbuf.xm1.nsg13_lv_nmos[vds]) - abs(@n.xdut.xbuf.xm1.nsg13_lv_nmos[vdss])
  echo margin $code xm1 in xbuf: $&m V
  if m < worst
    let worst = m
  end
  let m = abs(@n.xdut.xbuf.xmp1.nsg13_lv_pmos[vds]) - abs(@n.xdut.xbuf.xmp1.nsg13_lv_pmos[vdss])
  echo margin $code xmp1 in xbuf: $&m V
  if m < worst
    let worst = m
  end
  let worst_mv = worst*1000
  echo least margin at code $code: $&worst_mv mV
  if worst < $least
    set least = $&worst
  end
end
let vds_margin_mv = $least*1000
print vds_margin_mv
.endc
.end
