`timescale 1ns / 1ps

module weatherband_logic (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       PD,
    input  logic       COMP,
    input  logic       EDGE1,
    input  logic       EDGE2,
    output logic       PD_A,
    output logic       RST_A,
    output logic       ARM_A,
    output logic       CLKC_A,
    output logic       STEP_A,
    output logic       B9_A,
    output logic       B8_A,
    output logic       B7_A,
    output logic       B6_A,
    output logic       B5_A,
    output logic       B4_A,
    output logic       B3_A,
    output logic       B2_A,
    output logic       B1_A,
    output logic       B0_A,
    output logic [9:0] CODE,
    output logic       VALID
);

  logic       PDA;
  logic       RST;
  logic       ARM;
  logic       CLKC;
  logic [9:0] B;
  logic       COMP_A;
  logic       EDGE1_A;
  logic       EDGE2_A;
  logic       STEP_D;
  logic       B8_D;

  controller control (
      .CLK  (CLK),
      .RST_N(RST_N),
      .PD   (PD),
      .COMP (COMP_A),
      .EDGE1(EDGE1_A),
      .EDGE2(EDGE2_A),
      .PDA  (PDA),
      .RST  (RST),
      .ARM  (ARM),
      .CLKC (CLKC),
      .B    (B),
      .CODE (CODE),
      .VALID(VALID)
  );

  // boundary cells as in weatherband_boundary, kept through synthesis and the flow

  // INN's step comes well after the reset switches open
  (* keep *) sg13g2_dlygate4sd3_1 dly_step (.X(STEP_D), .A(RST_A));
  (* keep *) sg13g2_dlygate4sd3_1 buf_step (.X(STEP_A), .A(STEP_D));

  // controller to analog
  (* keep *) sg13g2_buf_2 buf_pd (.X(PD_A), .A(PDA));
  (* keep *) sg13g2_buf_2 buf_rst (.X(RST_A), .A(RST));
  (* keep *) sg13g2_buf_2 buf_arm (.X(ARM_A), .A(ARM));
  (* keep *) sg13g2_buf_2 buf_clkc (.X(CLKC_A), .A(CLKC));
  (* keep *) sg13g2_buf_2 buf_b9 (.X(B9_A), .A(B[9]));

  // bit 8 waits for a rejected bit 9 to return on the same edge
  (* keep *) sg13g2_dlygate4sd3_1 buf_b8 (.X(B8_D), .A(B[8]));
  (* keep *) sg13g2_dlygate4sd3_1 dly_b8 (.X(B8_A), .A(B8_D));

  (* keep *) sg13g2_buf_2 buf_b7 (.X(B7_A), .A(B[7]));
  (* keep *) sg13g2_buf_2 buf_b6 (.X(B6_A), .A(B[6]));
  (* keep *) sg13g2_buf_2 buf_b5 (.X(B5_A), .A(B[5]));
  (* keep *) sg13g2_buf_2 buf_b4 (.X(B4_A), .A(B[4]));
  (* keep *) sg13g2_buf_2 buf_b3 (.X(B3_A), .A(B[3]));
  (* keep *) sg13g2_buf_2 buf_b2 (.X(B2_A), .A(B[2]));
  (* keep *) sg13g2_buf_2 buf_b1 (.X(B1_A), .A(B[1]));
  (* keep *) sg13g2_buf_2 buf_b0 (.X(B0_A), .A(B[0]));

  // analog to controller
  (* keep *) sg13g2_buf_2 buf_comp (.X(COMP_A), .A(COMP));
  (* keep *) sg13g2_buf_2 buf_edge1 (.X(EDGE1_A), .A(EDGE1));
  (* keep *) sg13g2_buf_2 buf_edge2 (.X(EDGE2_A), .A(EDGE2));

endmodule
