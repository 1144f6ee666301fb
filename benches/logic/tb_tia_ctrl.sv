// tb_tia_ctrl: self-checking bench of the trim decoder and mode drive (tia_ctrl), in Icarus.
//
// One compilation checks one view of tia_ctrl: the RTL (rtl/tia_ctrl.sv), or with GATES defined
// the synthesised gate netlist on the kit's sg13g2 cell models (zero-delay: Icarus does not apply
// the cells' specify blocks). SCALAR_PORTS selects the netlist's split ports (TC_0_ ... TSTB).
//
// 1. Reset test: every input driven at time zero (mid code 1000/1000, normal mode, as in the
//    analog decks, loop enabled); after SETTLE every output bit that is X or Z counts as one unknown.
// 2. Sweep: all 1024 combinations of {ALCEN, TEST, TF[3:0], TC[3:0]}, each held for SETTLE and
//    compared with the reference model (tia_ctrl_ref) by !==, so X and Z never match. Counting: one
//    failure for each of the seven outputs CTH, FTH, NRM, NRMB, TST, TSTB, HOLD that differs in a
//    combination (at most 7 x 1024 = 7168 a view).
// 3. The reference's own outputs are checked in the sweep a second way, by a count of ones and a
//    contiguity check of each thermometer word and the mode outputs' relations; a reference
//    error voids the run (the script fails on it), it is never a failure of the design.
// Summary, the one line the command bench parses:
//   LOGIC_SUMMARY view=<rtl|gates> combinations=<n> failures=<n> unknowns=<n> reference_errors=<n>
// A watchdog in simulated time ends a run that never reaches the summary, with no summary.

`timescale 1ns/10ps

module tb_tia_ctrl;

  localparam int SETTLE = 10;           // ns between applying inputs and sampling outputs
  localparam int SHOW   = 8;            // mismatches listed in the log, per view
`ifdef GATES
  localparam string VIEW = "gates";
`else
  localparam string VIEW = "rtl";
`endif

  logic [3:0]  tc, tf;
  logic        test, alcen;
  wire  [14:0] cth, fth;
  wire         nrm, nrmb, tst, tstb, hold;
  wire  [14:0] r_cth, r_fth;
  wire         r_nrm, r_nrmb, r_tst, r_tstb, r_hold;

`ifdef SCALAR_PORTS
  tia_ctrl dut (
      .TC_0_(tc[0]), .TC_1_(tc[1]), .TC_2_(tc[2]), .TC_3_(tc[3]),
      .TF_0_(tf[0]), .TF_1_(tf[1]), .TF_2_(tf[2]), .TF_3_(tf[3]),
      .TEST(test), .ALCEN(alcen),
      .CTH_0_(cth[0]), .CTH_1_(cth[1]), .CTH_2_(cth[2]), .CTH_3_(cth[3]), .CTH_4_(cth[4]),
      .CTH_5_(cth[5]), .CTH_6_(cth[6]), .CTH_7_(cth[7]), .CTH_8_(cth[8]), .CTH_9_(cth[9]),
      .CTH_10_(cth[10]), .CTH_11_(cth[11]), .CTH_12_(cth[12]), .CTH_13_(cth[13]), .CTH_14_(cth[14]),
      .FTH_0_(fth[0]), .FTH_1_(fth[1]), .FTH_2_(fth[2]), .FTH_3_(fth[3]), .FTH_4_(fth[4]),
      .FTH_5_(fth[5]), .FTH_6_(fth[6]), .FTH_7_(fth[7]), .FTH_8_(fth[8]), .FTH_9_(fth[9]),
      .FTH_10_(fth[10]), .FTH_11_(fth[11]), .FTH_12_(fth[12]), .FTH_13_(fth[13]), .FTH_14_(fth[14]),
      .NRM(nrm), .NRMB(nrmb), .TST(tst), .TSTB(tstb), .HOLD(hold)
  );
`else
  tia_ctrl dut (
      .TC(tc), .TF(tf), .TEST(test), .ALCEN(alcen),
      .CTH(cth), .FTH(fth), .NRM(nrm), .NRMB(nrmb), .TST(tst), .TSTB(tstb), .HOLD(hold)
  );
`endif

  tia_ctrl_ref ref_model (
      .TC(tc), .TF(tf), .TEST(test), .ALCEN(alcen),
      .CTH(r_cth), .FTH(r_fth), .NRM(r_nrm), .NRMB(r_nrmb), .TST(r_tst), .TSTB(r_tstb), .HOLD(r_hold)
  );

  int failures = 0, unknowns = 0, combinations = 0, reference_errors = 0, shown = 0;

  // Number of bits of v that are X or Z.
  function automatic int unknown_bits(input logic [34:0] v);
    int n = 0;
    for (int i = 0; i < 35; i++)
      if (v[i] !== 1'b0 && v[i] !== 1'b1) n++;
    return n;
  endfunction

  // The thermometer word of code n, checked without the reference's table: n ones, all at the
  // bottom (w + 1 is a power of two exactly when the ones are contiguous from bit 0).
  function automatic bit thermometer_ok(input logic [14:0] w, input logic [3:0] n);
    logic [15:0] w1 = {1'b0, w} + 16'd1;
    return !$isunknown(w) && $countones(w) == n && (w1 & (w1 - 16'd1)) == 16'd0;
  endfunction

  task automatic mismatch(input string name, input logic [14:0] got, input logic [14:0] want);
    failures++;
    if (shown < SHOW) begin
      $display("MISMATCH %s TC=%b TF=%b TEST=%b ALCEN=%b %s: got %b want %b",
               VIEW, tc, tf, test, alcen, name, got, want);
      shown++;
    end
  endtask

  initial begin
    // 1. Reset test: inputs driven at time zero.
    tc = 4'b1000;
    tf = 4'b1000;
    test = 1'b0;
    alcen = 1'b1;
    #SETTLE;
    unknowns = unknown_bits({cth, fth, nrm, nrmb, tst, tstb, hold});
    if (unknowns != 0)
      $display("UNKNOWN %s at reset: CTH=%b FTH=%b NRM=%b NRMB=%b TST=%b TSTB=%b HOLD=%b",
               VIEW, cth, fth, nrm, nrmb, tst, tstb, hold);

    // 2. and 3. The sweep, with the reference checked on the way.
    for (int n = 0; n < 1024; n++) begin
      {alcen, test, tf, tc} = 10'(n);
      #SETTLE;
      combinations++;
      if (!thermometer_ok(r_cth, tc) || !thermometer_ok(r_fth, tf) ||
          r_tst !== test || r_nrmb !== test || r_nrm !== !test || r_tstb !== !test ||
          r_hold !== (!alcen || test)) begin
        reference_errors++;
        $display("REFERENCE ERROR TC=%b TF=%b TEST=%b ALCEN=%b: CTH=%b FTH=%b NRM=%b NRMB=%b TST=%b TSTB=%b HOLD=%b",
                 tc, tf, test, alcen, r_cth, r_fth, r_nrm, r_nrmb, r_tst, r_tstb, r_hold);
      end
      if (cth  !== r_cth)  mismatch("CTH",  cth,  r_cth);
      if (fth  !== r_fth)  mismatch("FTH",  fth,  r_fth);
      if (nrm  !== r_nrm)  mismatch("NRM",  15'(nrm),  15'(r_nrm));
      if (nrmb !== r_nrmb) mismatch("NRMB", 15'(nrmb), 15'(r_nrmb));
      if (tst  !== r_tst)  mismatch("TST",  15'(tst),  15'(r_tst));
      if (tstb !== r_tstb) mismatch("TSTB", 15'(tstb), 15'(r_tstb));
      if (hold !== r_hold) mismatch("HOLD", 15'(hold), 15'(r_hold));
    end

    $display("LOGIC_SUMMARY view=%s combinations=%0d failures=%0d unknowns=%0d reference_errors=%0d",
             VIEW, combinations, failures, unknowns, reference_errors);
    $finish;
  end

  // Watchdog: the sweep ends at 1025 x SETTLE; a run still going at 100 x that never summarises.
  initial begin
    #(100 * 1025 * SETTLE);
    $display("WATCHDOG %s: no summary after %0d ns", VIEW, 100 * 1025 * SETTLE);
    $fatal(1);
  end

endmodule
