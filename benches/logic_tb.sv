`timescale 1ns / 1ps

module logic_tb;

  localparam int TABLE_MAX = 16;
  localparam int FRAME_CYCLES = 20;
  localparam int START_CYCLES = 2 + 12;
  localparam int RESULT_CYCLE = 13;
  localparam real CLOCK_NS = 25.0;
  localparam real DETECTOR_NS = 0.15;
  localparam real WAKE_NS = 1000.0;
  localparam int RUNS = 14;
  localparam int SEED = 20417;

  typedef enum {INSIDE, SHORT, LONG, NONE} kind_t;

  logic       clk = 1'b0;
  logic       rst_n;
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

  // parameters, read apart from the model
  int  table_size = 0;
  real table_period_ns[TABLE_MAX];
  real table_rise_v[TABLE_MAX];
  real charge[10];
  real w9_v;
  real inn_step_v;
  real offset_v = 0.0;
  real offset_per_lsb_v = 0.0;
  real ibias_a;
  real vref_v;

  int seed = SEED;
  int failures = 0;
  int checks = 0;
  int frames[4] = '{0, 0, 0, 0};
  int captured_frames = 0;
  int cut_frames = 0;
  int edgeless_frames = 0;
  int power_downs = 0;
  int resets = 0;

  task automatic fail(string message);
    failures++;
    $display("failure at %.3f ns: %s", $realtime, message);
  endtask

  function automatic int suffix(string name, string prefix);
    int index;
    if (name.len() <= prefix.len() || name.substr(0, prefix.len() - 1) != prefix) return -1;
    index = 0;
    for (int position = prefix.len(); position < name.len(); position++) begin
      if (name[position] < "0" || name[position] > "9") return -1;
      index = 10 * index + (name[position] - "0");
    end
    return index;
  endfunction

  task automatic read_parameters;
    string path;
    string line;
    string name;
    string extra;
    int file;
    int number;
    int index;
    real value;
    bit period_seen[TABLE_MAX];
    bit rise_seen[TABLE_MAX];
    bit charge_seen[10];
    bit [5:0] scalar_seen;

    if (!$value$plusargs("params=%s", path)) $fatal(1, "logic_tb: no +params=FILE");
    if ($test$plusargs("noise_seed="))
      $fatal(1, "logic_tb: the reference is noise-free, run without +noise_seed");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "logic_tb: cannot read %s", path);

    foreach (period_seen[k]) period_seen[k] = 1'b0;
    foreach (rise_seen[k]) rise_seen[k] = 1'b0;
    foreach (charge_seen[k]) charge_seen[k] = 1'b0;
    scalar_seen = '0;
    number = 0;
    while ($fgets(line, file) > 0) begin
      number++;
      for (int position = 0; position < line.len(); position++)
        if (line[position] == "#") begin
          line = line.substr(0, position - 1);
          break;
        end
      index = $sscanf(line, "%s %f %s", name, value, extra);
      if (index <= 0) continue;
      if (index != 2 || value != value) $fatal(1, "logic_tb: %s:%0d: garbled line", path, number);

      index = suffix(name, "period_ns_");
      if (index >= 0 && index < TABLE_MAX && !period_seen[index]) begin
        table_period_ns[index] = value;
        period_seen[index] = 1'b1;
        continue;
      end
      index = suffix(name, "rise_v_");
      if (index >= 0 && index < TABLE_MAX && !rise_seen[index]) begin
        table_rise_v[index] = value;
        rise_seen[index] = 1'b1;
        continue;
      end
      index = suffix(name, "charge_");
      if (index >= 0 && index < 10 && !charge_seen[index]) begin
        charge[index] = value;
        charge_seen[index] = 1'b1;
        continue;
      end
      if (name == "w9_v" && !scalar_seen[0]) begin
        w9_v = value;
        scalar_seen[0] = 1'b1;
      end else if (name == "inn_step_v" && !scalar_seen[1]) begin
        inn_step_v = value;
        scalar_seen[1] = 1'b1;
      end else if (name == "ibias_a" && !scalar_seen[2]) begin
        ibias_a = value;
        scalar_seen[2] = 1'b1;
      end else if (name == "vref_v" && !scalar_seen[3]) begin
        vref_v = value;
        scalar_seen[3] = 1'b1;
      end else if (name == "offset_v" && !scalar_seen[4]) begin
        offset_v = value;
        scalar_seen[4] = 1'b1;
      end else if (name == "offset_per_lsb_v" && !scalar_seen[5]) begin
        offset_per_lsb_v = value;
        scalar_seen[5] = 1'b1;
      end else if (name != "noise_lsb") begin
        $fatal(1, "logic_tb: %s:%0d: unknown or repeated name %s", path, number, name);
      end
    end
    $fclose(file);

    while (table_size < TABLE_MAX && period_seen[table_size] && rise_seen[table_size]) table_size++;
    if (table_size < 2)
      $fatal(1, "logic_tb: %s: the table needs period_ns_0, rise_v_0 and one more row", path);
    for (int k = table_size; k < TABLE_MAX; k++)
      if (period_seen[k] || rise_seen[k])
        $fatal(1, "logic_tb: %s: the table is not contiguous at row %0d", path, k);
    for (int k = 1; k < table_size; k++)
      if (table_period_ns[k] <= table_period_ns[k - 1]) $fatal(1, "logic_tb: %s: periods do not ascend", path);
    foreach (charge_seen[k]) if (!charge_seen[k]) $fatal(1, "logic_tb: %s: no charge_%0d", path, k);
    if (scalar_seen[3:0] != 4'b1111)
      $fatal(1, "logic_tb: %s: w9_v, inn_step_v, ibias_a and vref_v are all needed", path);
    if (charge[9] <= 0.0 || ibias_a <= 0.0 || vref_v <= 0.0)
      $fatal(1, "logic_tb: %s: charge_9, ibias_a and vref_v must be positive", path);
  endtask

  // reference conversion
  // the arithmetic follows the model's operand order, so codes agree exactly and not just within rounding
  function automatic real rise(real ramp_ns);
    int k;
    real slope;
    k = 0;
    while (k < table_size - 2 && ramp_ns > table_period_ns[k + 1]) k++;
    slope = (table_rise_v[k + 1] - table_rise_v[k]) / (table_period_ns[k + 1] - table_period_ns[k]);
    return (table_rise_v[k] + slope * (ramp_ns - table_period_ns[k])) * ibias / ibias_a;
  endfunction

  function automatic real weight(int k);
    return w9_v * charge[k] / charge[9] * vref / vref_v;
  endfunction

  // the comparator's offset with the bits of a decision set
  function automatic real offset(logic [9:0] bits);
    return offset_v + offset_per_lsb_v * (real'(bits) - 512.0);
  endfunction

  function automatic logic [9:0] search(real hold);
    logic [9:0] result;
    logic [9:0] trial;
    real reference;
    real top;
    reference = inn_step_v * vref / vref_v;
    result = '0;
    if (hold - reference > offset(10'b10_0000_0000)) result[9] = 1'b1;
    for (int k = 8; k >= 0; k--) begin
      trial = result;
      trial[k] = 1'b1;
      top = hold + (trial[9] ? 0.0 : weight(9));
      for (int j = 0; j < 9; j++) if (trial[j]) top -= weight(j);
      if (top - reference > offset(trial)) result = trial;
    end
    return result;
  endfunction

  // carrier edges at whole multiples of the period from time 0, the core's delays on the 1 ps grid
  function automatic longint picoseconds(real time_ns);
    return longint'(time_ns * 1000.0);
  endfunction

  function automatic longint first_edge_ps(real period, real armed_at);
    real carrier_edge;
    carrier_edge = ($floor(armed_at / period) + 3.0) * period + DETECTOR_NS;
    return picoseconds(armed_at) + picoseconds(carrier_edge - armed_at);
  endfunction

  function automatic real first_edge(real period, real armed_at);
    return real'(first_edge_ps(period, armed_at)) / 1000.0;
  endfunction

  function automatic real second_edge(real period, real armed_at);
    return real'(first_edge_ps(period, armed_at) + picoseconds(period)) / 1000.0;
  endfunction

  // a ramp ARM cuts short holds what it reached when ARM fell
  function automatic real held(real period, real armed_at, real closed_at);
    if (period <= 0.0 || first_edge(period, armed_at) >= closed_at) return 0.0;
    if (second_edge(period, armed_at) < closed_at) return rise(period);
    return rise(closed_at - first_edge(period, armed_at));
  endfunction

  function automatic bit captured(real period, real armed_at, real closed_at);
    return period > 0.0 && second_edge(period, armed_at) < closed_at;
  endfunction

  // stimulus
  function automatic real uniform(real low, real high);
    return low + (high - low) * real'($dist_uniform(seed, 0, 999_999)) / 1.0e6;
  endfunction

  function automatic real distance(real first, real second);
    return first > second ? first - second : second - first;
  endfunction

  function automatic kind_t draw_kind();
    int roll;
    roll = $dist_uniform(seed, 0, 99);
    if (roll < 65) return INSIDE;
    if (roll < 75) return SHORT;
    if (roll < 93) return LONG;
    return NONE;
  endfunction

  // no edge may land within 2 ps of ARM falling, where the order of events decides
  function automatic real draw_period(kind_t kind, real armed_at, real closed_at);
    real period;
    case (kind)
      INSIDE: return uniform(0.5, 4.0);
      SHORT: return uniform(0.3, 0.5);
      NONE: return 0.0;
      default: begin
        do period = uniform(4.0 + 1.0e-6, 20.0);
        while (distance(first_edge(period, armed_at), closed_at) < 0.002
               || distance(second_edge(period, armed_at), closed_at) < 0.002);
        return period;
      end
    endcase
  endfunction

  // clock edges fall on multiples of 12.5 ns, so stay 0.2 ns clear of them
  task automatic wait_off_edge(int cycles);
    longint now_ps;
    longint target_ps;
    now_ps = longint'($realtime * 1000.0);
    do target_ps = now_ps + $dist_uniform(seed, 1, cycles * 25_000);
    while (target_ps % 12_500 < 200 || target_ps % 12_500 > 12_300);
    #(real'(target_ps - now_ps) / 1000.0);
  endtask

  task automatic check_result(real period, real armed_at, real closed_at);
    logic [9:0] expected;
    bit expected_valid;
    expected_valid = captured(period, armed_at, closed_at);
    expected = search(held(period, armed_at, closed_at));
    checks++;
    if (valid !== expected_valid)
      fail($sformatf("period %.6f ns: VALID %b, expected %b", period, valid, expected_valid));
    if (code !== expected)
      fail($sformatf("period %.6f ns: CODE %0d, expected %0d", period, code, expected));
  endtask

  // one frame from just after the rising edge that starts its cycle 0
  // a period of 0 or more is taken as given, otherwise one of the kind is drawn
  task automatic run_frame(kind_t kind, real period = -1.0);
    real armed_at;
    real closed_at;

    armed_at = $realtime + 1.5 * CLOCK_NS;
    closed_at = $realtime + 3.0 * CLOCK_NS;
    period_ns = period >= 0.0 ? period : draw_period(kind, armed_at, closed_at);
    frames[kind]++;
    if (captured(period_ns, armed_at, closed_at)) captured_frames++;
    else if (held(period_ns, armed_at, closed_at) > 0.0) cut_frames++;
    else edgeless_frames++;

    repeat (RESULT_CYCLE) @(posedge clk);
    @(negedge clk);
    check_result(period_ns, armed_at, closed_at);
    repeat (FRAME_CYCLES - RESULT_CYCLE) @(posedge clk);
  endtask

  task automatic check_held(logic [9:0] expected_code, string cause);
    checks++;
    if (valid !== 1'b0) fail($sformatf("VALID %b while %s", valid, cause));
    if (code !== expected_code)
      fail($sformatf("CODE %0d while %s, expected %0d", code, cause, expected_code));
  endtask

  // first VALID after a power-down release, timed from the release
  task automatic watch_wake(real period);
    logic [9:0] expected;
    expected = search(rise(period));
    fork
      wait (valid === 1'b1);
      #(WAKE_NS);
    join_any
    disable fork;
    #0.1;
    checks++;
    if (valid !== 1'b1) fail("no VALID within 1.0 us of PD release");
    else if (code !== expected)
      fail($sformatf("first code after PD release %0d, expected %0d at %.6f ns", code, expected, period));
  endtask

  // power-down at a random instant of a frame, up to 1.5 us long
  task automatic power_down_frame(output real wake_period);
    logic [9:0] kept;

    period_ns = draw_period(INSIDE, 0.0, 0.0);
    wait_off_edge(FRAME_CYCLES);
    kept = code;
    pd = 1'b1;
    power_downs++;

    #(CLOCK_NS) check_held(kept, "PD is high");
    repeat ($dist_uniform(seed, 1, 60)) @(negedge clk) check_held(kept, "PD is high");
    wait_off_edge(1);
    check_held(kept, "PD is high");

    wake_period = draw_period(INSIDE, 0.0, 0.0);
    pd = 1'b0;
    fork
      watch_wake(wake_period);
    join_none
    repeat (START_CYCLES) @(posedge clk);
  endtask

  // reset at a random instant of a frame
  task automatic reset_frame;
    period_ns = draw_period(draw_kind(), $realtime + 1.5 * CLOCK_NS, $realtime + 3.0 * CLOCK_NS);
    wait_off_edge(FRAME_CYCLES);
    rst_n = 1'b0;
    resets++;

    #1 check_held('0, "RST_N is low");
    repeat ($dist_uniform(seed, 1, 10)) @(negedge clk) check_held('0, "RST_N is low");
    wait_off_edge(1);
    check_held('0, "RST_N is low");

    rst_n = 1'b1;
    repeat (START_CYCLES) @(posedge clk);
  endtask

  // macro outputs and the controller's outputs to the analog blocks, known whenever RST_N is high
  bit unknown = 1'b0;

  // Icarus 13 gives $isunknown of a concatenation as 1 even when every bit is known, so the reduction is used
  always @(code or valid or rst_n or dut.PDA or dut.RST or dut.ARM or dut.CLKC or dut.B) begin
    if (rst_n === 1'b1 && ^{code, valid, dut.PDA, dut.RST, dut.ARM, dut.CLKC, dut.B} === 1'bx) begin
      if (!unknown)
        fail($sformatf("unknown output with RST_N high: CODE %b VALID %b PDA %b RST %b ARM %b CLKC %b B %b",
                       code, valid, dut.PDA, dut.RST, dut.ARM, dut.CLKC, dut.B));
      unknown = 1'b1;
    end else begin
      unknown = 1'b0;
    end
  end

  initial begin
    real fixed_periods[4];
    real wake_period;
    int length;

    read_parameters();

    // first reset, released off the clock edges
    #5 rst_n = 1'b0;
    repeat (3) @(posedge clk);
    wait_off_edge(1);
    rst_n = 1'b1;
    repeat (START_CYCLES) @(posedge clk);

    fixed_periods = '{0.5, 1.0, 2.0, 4.0};

    // the README's periods, then runs of random frames, each ended by a power-down or a reset
    foreach (fixed_periods[k]) run_frame(INSIDE, fixed_periods[k]);
    for (int run = 0; run <= RUNS; run++) begin
      length = 18 + $dist_uniform(seed, 0, 8);
      for (int frame = 0; frame < length; frame++) begin
        if (frame == 0 && run % 2 == 1) run_frame(INSIDE, wake_period);
        else if (frame == 0 && run > 0 || frame == length - 1) run_frame(INSIDE);
        else run_frame(draw_kind());
      end
      if (run == RUNS) break;
      if (run % 2 == 0) power_down_frame(wake_period);
      else reset_frame();
    end

    $display("frames = %0d", frames[INSIDE] + frames[SHORT] + frames[LONG] + frames[NONE]);
    $display("frames_inside = %0d", frames[INSIDE]);
    $display("frames_shorter = %0d", frames[SHORT]);
    $display("frames_longer = %0d", frames[LONG]);
    $display("frames_without_carrier = %0d", frames[NONE]);
    $display("captured = %0d", captured_frames);
    $display("cut_by_arm = %0d", cut_frames);
    $display("no_edge = %0d", edgeless_frames);
    $display("power_downs = %0d", power_downs);
    $display("resets = %0d", resets);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
