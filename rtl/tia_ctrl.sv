// tia_ctrl: trim decoder and mode drive of the limber-disc sustaining TIA.
//
// Purely combinational; synthesised onto the sg13g2 standard cells by flow/tia_ctrl.ys
// and simulated at transistor level in every bench (supply VDDO/VSSO).
//
//   CTH[k] = (TC > k), FTH[k] = (TF > k), k = 0..14: thermometer codes that switch the
//            15 coarse and 15 fine unit legs of tia_bias (code 1000 -> 8 legs on).
//   NRM = !TEST, NRMB = TEST   normal mode: TG_in and TG_out closed (tia_testpath)
//   TST =  TEST, TSTB = !TEST  test mode: TG_t, TG_s and TG_tap closed
//   HOLD = !ALCEN | TEST       presets the amplitude loop's VCTL to its maximum-gain level
//                              (tia_alc), so that ALCEN = 0 and test mode start from the start
//                              state (design review, N5); EN joins it with the power-down
//
// Loads are small (leg switches and the test path's local gate drivers), so no
// drive strength is asked of the mapping.

module tia_ctrl (
    input  logic [3:0]  TC,    // coarse trim code
    input  logic [3:0]  TF,    // fine trim code
    input  logic        TEST,  // 1 = production test mode
    input  logic        ALCEN, // 1 = amplitude loop enabled
    output logic [14:0] CTH,   // coarse thermometer, CTH[k] = (TC > k)
    output logic [14:0] FTH,   // fine thermometer,   FTH[k] = (TF > k)
    output logic        NRM,
    output logic        NRMB,
    output logic        TST,
    output logic        TSTB,
    output logic        HOLD   // 1 = VCTL preset to maximum gain, the loop's integrator reset
);

  always_comb begin
    for (int k = 0; k < 15; k++) begin
      CTH[k] = (TC > 4'(k));
      FTH[k] = (TF > 4'(k));
    end
  end

  assign NRM  = ~TEST;
  assign NRMB =  TEST;
  assign TST  =  TEST;
  assign TSTB = ~TEST;
  assign HOLD = ~ALCEN | TEST;

endmodule
