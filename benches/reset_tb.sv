`timescale 1ns / 1ps

module reset_tb;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       pd;
  logic       comp;
  logic       edge1;
  logic       edge2;
  logic       pda;
  logic       rst;
  logic       arm;
  logic       clkc;
  logic [9:0] b;
  logic [9:0] code;
  logic       valid;
  int         unknown = 0;
  int         checks = 0;

  controller dut (
      .CLK(clk), .RST_N(rst_n), .PD(pd), .COMP(comp), .EDGE1(edge1), .EDGE2(edge2),
      .PDA(pda), .RST(rst), .ARM(arm), .CLKC(clkc), .B(b), .CODE(code), .VALID(valid)
  );

  always #12.5 clk = ~clk;

  task automatic check_outputs;
    logic [24:0] outputs;
    outputs = {pda, rst, arm, clkc, b, code, valid};
    checks++;
    for (int bit_index = 0; bit_index < $bits(outputs); bit_index++)
      if (outputs[bit_index] === 1'bx || outputs[bit_index] === 1'bz) unknown++;
  endtask

  initial begin
    // every input unknown, then reset alone
    rst_n = 1'bx;
    pd = 1'bx;
    comp = 1'bx;
    edge1 = 1'bx;
    edge2 = 1'bx;
    #30 rst_n = 1'b0;
    pd = 1'b0;
    #1 check_outputs();
    repeat (3) @(posedge clk) #1 check_outputs();

    // release with known inputs, through a whole frame
    comp = 1'b0;
    edge1 = 1'b0;
    edge2 = 1'b0;
    rst_n = 1'b1;
    repeat (40) @(negedge clk) check_outputs();

    // power-down in the middle of a frame
    pd = 1'b1;
    #1 check_outputs();
    repeat (3) @(posedge clk) #1 check_outputs();

    $display("reset_checks = %0d", checks);
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
