* coupling: effective V2-to-AIN coupling of the drawn core tia_core, in aF, at 149.3 MHz
* V2 is driven through a real source (1 V AC behind 50 ohm and a 100 pF DC block, so V2 keeps its
* own operating point); AIN is held at AC ground by 1 uF to ground (open at DC, so AIN keeps its
* operating point) through the 0 V ammeter vmeas. The figure is |I(AIN)| / (2 pi f |V(V2)|): the
* wire coupling of the layout and the core's own reverse transmission, seen as one capacitance.
* The bias ports sink 50 uA each, as tia_bias does at mid code.
.param vdd=1.2
Vdd VDDA 0 {vdd}
Vss VSSA 0 0
Ipa1 IPA1 0 dc 50u
Ipa2 IPA2 0 dc 50u
Ich1 ICH1 0 dc 50u
Ich2 ICH2 0 dc 50u
vmeas AIN ain_g dc 0
cgnd ain_g 0 1u
vsrc vs_b 0 dc 0 ac 1
rsrc vs_b vs_r 50
cblk vs_r V2 100p
X1 AIN V2 IPA1 IPA2 ICH1 ICH2 VDDA VSSA tia_core
.include ../netlist/tia_core.spice

* KLU solves the extracted core's matrix (about 3,000 equations, 3,000 wiring capacitors) some 20
* times faster than Sparse 1.3 (design notes, Benches); the noise bench alone keeps Sparse (KLU
* breaks .noise).
.options klu
.control
set num_threads=1
* the analysis solves the operating point, which keepopinfo keeps as the plot op1: the DC values
* are read there, with no operating point of their own
option keepopinfo
ac lin 1 149.3e6 149.3e6
let ain_dc_v = op1.v(AIN)
let v2_dc_v = op1.v(V2)
print ain_dc_v v2_dc_v
let ceff = i(vmeas)/(2*pi*149.3e6*v(V2))
let coupling_v2_ain_af = mag(ceff)*1e18
let coupling_re_af = imag(ceff)*1e18
let v2_ac_v = mag(v(V2))
print coupling_v2_ain_af coupling_re_af v2_ac_v
.endc
.end
