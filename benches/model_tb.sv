`timescale 1ns / 1ps

module model_tb;

  localparam int FRAME_CYCLES = 20;
  localparam int START_CYCLES = 2 + 12;
  localparam int RESULT_CYCLE = 13;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       pd = 1'b0;
  real        supply = 1.2;
  real        ground = 0.0;
  real        period_ns = 0.0;
  real        ibias = 10.0e-6;
  real        vref = 0.6;
  logic [9:0] code;
  logic       valid;

  weatherband dut (
      .VDDA(supply), .VSSA(ground), .VDDD(supply), .VSSD(ground), .RFIN(period_ns), .IBIAS(ibias),
      .VREF(vref), .CLK(clk), .RST_N(rst_n), .PD(pd), .CODE(code), .VALID(valid)
  );

  always #12.5 clk = ~clk;

  function automatic bit given(string name);
    return $test$plusargs($sformatf("%s=", name));
  endfunction

  // a number plusarg, refused unless its whole text is one number
  function automatic real number_arg(string name);
    string text;
    string extra;
    real value;
    if (!$value$plusargs($sformatf("%s=%%s", name), text)) $fatal(1, "model_tb: no +%s", name);
    if ($sscanf(text, "%f%s", value, extra) != 1 || value != value)
      $fatal(1, "model_tb: +%s=%s is not a number", name, text);
    return value;
  endfunction

  function automatic int count_arg(string name);
    real value;
    value = number_arg(name);
    if (value != $floor(value) || value < 1.0 || value > 1.0e6)
      $fatal(1, "model_tb: +%s needs a whole number from 1", name);
    return int'(value);
  endfunction

  initial begin
    string codes_path;
    string vcd_path;
    int    out;
    int    count;
    int    frames;
    int    next;
    real   first;
    real   last;

    if (!$value$plusargs("codes=%s", codes_path)) $fatal(1, "model_tb: no +codes=FILE");
    if (given("periods") == given("period")) $fatal(1, "model_tb: give either +periods=N or +period=P");
    if (given("periods")) begin
      count = count_arg("periods");
      first = number_arg("first");
      last = number_arg("last");
    end else begin
      count = 1;
      first = number_arg("period");
      last = first;
    end
    frames = given("frames") ? count_arg("frames") : 1;
    if (given("ibias")) ibias = number_arg("ibias");
    if (given("vref")) vref = number_arg("vref");
    if (given("supply")) supply = number_arg("supply");

    out = $fopen(codes_path, "w");
    if (out == 0) $fatal(1, "model_tb: cannot write %s", codes_path);

    // release mid-cycle, the first frame starts START_CYCLES later
    period_ns = first;
    repeat (3) @(posedge clk);
    @(negedge clk) rst_n = 1'b1;
    repeat (START_CYCLES) @(posedge clk);

    // controller activity of the frames, for its power
    if ($value$plusargs("vcd=%s", vcd_path)) begin
      $dumpfile(vcd_path);
      $dumpvars(0, dut.control);
    end
    repeat (RESULT_CYCLE) @(posedge clk);

    // each frame's result, half a cycle after CODE updates in cycle 13
    for (int frame = 0; frame < count * frames; frame++) begin
      @(negedge clk);
      if (^{code, valid} === 1'bx) $fatal(1, "model_tb: unknown CODE or VALID at %.6f ns", period_ns);
      $fdisplay(out, "%.6f %0d %0d", period_ns, code, valid);

      // the next frame's ARM rises in its cycle 1, well after this
      next = (frame + 1) / frames;
      if (count > 1 && next < count) period_ns = first + (last - first) * real'(next) / real'(count - 1);
      repeat (FRAME_CYCLES - 1) @(negedge clk);
    end

    $fclose(out);
    $finish;
  end

endmodule
