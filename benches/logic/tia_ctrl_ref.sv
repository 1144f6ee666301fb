// tia_ctrl_ref: reference model of the trim decoder and mode drive, for the logic bench.
//
// Written from the outputs' specification, not from rtl/tia_ctrl.sv: each 4-bit code is looked
// up in a table of the 16 thermometer words (code n -> the n lowest bits set), and the mode
// outputs in a table of TEST's two values.
//   CTH[k] = (TC > k), FTH[k] = (TF > k), k = 0..14
//   NRM = !TEST, NRMB = TEST, TST = TEST, TSTB = !TEST
//   HOLD = !ALCEN | TEST (a table of the four values of {TEST, ALCEN})
// An input that is X or Z gives X on every output it drives (the table's default).
// The bench checks the table itself at time zero, by a count of ones and a contiguity check.

`timescale 1ns/10ps

module tia_ctrl_ref (
    input  logic [3:0]  TC,
    input  logic [3:0]  TF,
    input  logic        TEST,
    input  logic        ALCEN,
    output logic [14:0] CTH,
    output logic [14:0] FTH,
    output logic        NRM,
    output logic        NRMB,
    output logic        TST,
    output logic        TSTB,
    output logic        HOLD
);

  function automatic logic [14:0] thermometer(input logic [3:0] code);
    case (code)
      4'd0:    thermometer = 15'b000_0000_0000_0000;
      4'd1:    thermometer = 15'b000_0000_0000_0001;
      4'd2:    thermometer = 15'b000_0000_0000_0011;
      4'd3:    thermometer = 15'b000_0000_0000_0111;
      4'd4:    thermometer = 15'b000_0000_0000_1111;
      4'd5:    thermometer = 15'b000_0000_0001_1111;
      4'd6:    thermometer = 15'b000_0000_0011_1111;
      4'd7:    thermometer = 15'b000_0000_0111_1111;
      4'd8:    thermometer = 15'b000_0000_1111_1111;
      4'd9:    thermometer = 15'b000_0001_1111_1111;
      4'd10:   thermometer = 15'b000_0011_1111_1111;
      4'd11:   thermometer = 15'b000_0111_1111_1111;
      4'd12:   thermometer = 15'b000_1111_1111_1111;
      4'd13:   thermometer = 15'b001_1111_1111_1111;
      4'd14:   thermometer = 15'b011_1111_1111_1111;
      4'd15:   thermometer = 15'b111_1111_1111_1111;
      default: thermometer = 15'bx;
    endcase
  endfunction

  always_comb begin
    CTH = thermometer(TC);
    FTH = thermometer(TF);
    case (TEST)
      1'b0:    {NRM, NRMB, TST, TSTB} = 4'b1001;  // normal mode: TG_in, TG_out closed
      1'b1:    {NRM, NRMB, TST, TSTB} = 4'b0110;  // test mode: TG_t, TG_s, TG_tap closed
      default: {NRM, NRMB, TST, TSTB} = 4'bxxxx;
    endcase
    case ({TEST, ALCEN})
      2'b00:   HOLD = 1'b1;   // loop disabled: held at maximum gain
      2'b01:   HOLD = 1'b0;   // normal mode with the loop running
      2'b10:   HOLD = 1'b1;   // test mode: held, whatever ALCEN
      2'b11:   HOLD = 1'b1;
      default: HOLD = 1'bx;
    endcase
  end

endmodule
