`timescale 1ns / 1ps

module weatherband (
    input  real        VDDA,
    input  real        VSSA,
    input  real        VDDD,
    input  real        VSSD,
    input  real        RFIN,
    input  real        IBIAS,
    input  real        VREF,
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       PD,
    output logic [9:0] CODE,
    output logic       VALID
);

  localparam int TABLE_MAX = 16;
  localparam real DETECTOR_NS = 0.15;
  localparam real STEP_NS = 1.0;
  localparam real DECISION_NS = 8.0;
  localparam real SUPPLY_MIN = 1.08;
  localparam real SUPPLY_MAX = 1.32;

  // from benches/model_params.sp: held-voltage table, bit 9's weight, INN's step, bit charges
  int  table_size = 0;
  real table_period_ns[TABLE_MAX];
  real table_rise_v[TABLE_MAX];
  real w9_v;
  real inn_step_v;
  real charge[10];
  real ibias_a;
  real vref_v;

  // from benches/model_offset.sp: the offset at bit 9's state and its change for each LSB of
  // the weight of the set bits
  real offset_v = 0.0;
  real offset_per_lsb_v = 0.0;

  // from benches/noise.sp, applied only with +noise_seed
  real noise_lsb = 0.0;
  int  noise_seed;
  bit  noisy = 1'b0;

  logic       PDA;
  logic       RST;
  logic       ARM;
  logic       CLKC;
  logic       COMP = 1'b0;
  logic       EDGE1 = 1'b0;
  logic       EDGE2 = 1'b0;
  logic [9:0] B;
  logic       clear;
  logic       stepped = 1'b0;
  real        hold = 0.0;
  real        edge1_at;
  real        TOP = 0.0;
  real        INN = 0.0;
  bit         supply_warned = 1'b0;

  controller control (
      .CLK(CLK), .RST_N(RST_N), .PD(PD), .COMP(COMP), .EDGE1(EDGE1), .EDGE2(EDGE2),
      .PDA(PDA), .RST(RST), .ARM(ARM), .CLKC(CLKC), .B(B), .CODE(CODE), .VALID(VALID)
  );

  // place of every name of the parameter file
  localparam int PERIOD_SLOT = 0;
  localparam int RISE_SLOT = PERIOD_SLOT + TABLE_MAX;
  localparam int CHARGE_SLOT = RISE_SLOT + TABLE_MAX;
  localparam int W9_SLOT = CHARGE_SLOT + 10;
  localparam int INN_STEP_SLOT = W9_SLOT + 1;
  localparam int IBIAS_SLOT = W9_SLOT + 2;
  localparam int VREF_SLOT = W9_SLOT + 3;
  localparam int OFFSET_SLOT = W9_SLOT + 4;
  localparam int NOISE_SLOT = W9_SLOT + 5;
  localparam int OFFSET_SLOPE_SLOT = W9_SLOT + 6;
  localparam int SLOTS = W9_SLOT + 7;

  // index after a name's prefix, -1 if the name does not have that form
  function automatic int indexed(string name, string prefix);
    int index;
    if (name.len() <= prefix.len() || name.len() > prefix.len() + 2) return -1;
    if (name.substr(0, prefix.len() - 1) != prefix) return -1;
    index = 0;
    for (int position = prefix.len(); position < name.len(); position++) begin
      if (name[position] < "0" || name[position] > "9") return -1;
      index = 10 * index + (name[position] - "0");
    end
    return index;
  endfunction

  function automatic int slot(string name);
    int index;
    index = indexed(name, "period_ns_");
    if (index >= 0) return index < TABLE_MAX ? PERIOD_SLOT + index : -1;
    index = indexed(name, "rise_v_");
    if (index >= 0) return index < TABLE_MAX ? RISE_SLOT + index : -1;
    index = indexed(name, "charge_");
    if (index >= 0) return index < 10 ? CHARGE_SLOT + index : -1;
    if (name == "w9_v") return W9_SLOT;
    if (name == "inn_step_v") return INN_STEP_SLOT;
    if (name == "ibias_a") return IBIAS_SLOT;
    if (name == "vref_v") return VREF_SLOT;
    if (name == "offset_v") return OFFSET_SLOT;
    if (name == "noise_lsb") return NOISE_SLOT;
    if (name == "offset_per_lsb_v") return OFFSET_SLOPE_SLOT;
    return -1;
  endfunction

  // parameter file
  initial begin : read_params
    string path;
    string line;
    string name;
    string extra;
    string scalars[4];
    int file;
    int number;
    int status;
    int place;
    int needed;
    real value;
    real given[SLOTS];
    bit [SLOTS-1:0] seen;

    if (!$value$plusargs("params=%s", path)) $fatal(1, "weatherband: no +params=FILE");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "weatherband: cannot read %s", path);

    seen = '0;
    number = 0;
    while ($fgets(line, file) > 0) begin
      number++;
      for (int position = 0; position < line.len(); position++)
        if (line[position] == "#") begin
          line = line.substr(0, position - 1);
          break;
        end
      status = $sscanf(line, "%s %f %s", name, value, extra);
      if (status <= 0) continue;
      if (status != 2 || value != value) $fatal(1, "%s:%0d: garbled line", path, number);
      place = slot(name);
      if (place < 0) $fatal(1, "%s:%0d: unknown name %s", path, number, name);
      if (seen[place]) $fatal(1, "%s:%0d: %s given twice", path, number, name);
      given[place] = value;
      seen[place] = 1'b1;
    end
    $fclose(file);

    // required names, the table contiguous from index 0
    for (int k = 0; k < TABLE_MAX; k++)
      if (seen[PERIOD_SLOT + k] || seen[RISE_SLOT + k]) table_size = k + 1;
    needed = table_size < 2 ? 2 : table_size;
    for (int k = 0; k < needed; k++) begin
      if (!seen[PERIOD_SLOT + k]) $fatal(1, "%s: no period_ns_%0d", path, k);
      if (!seen[RISE_SLOT + k]) $fatal(1, "%s: no rise_v_%0d", path, k);
    end
    for (int k = 9; k >= 0; k--) if (!seen[CHARGE_SLOT + k]) $fatal(1, "%s: no charge_%0d", path, k);
    scalars = '{"w9_v", "inn_step_v", "ibias_a", "vref_v"};
    foreach (scalars[k]) if (!seen[slot(scalars[k])]) $fatal(1, "%s: no %s", path, scalars[k]);

    for (int k = 0; k < table_size; k++) begin
      table_period_ns[k] = given[PERIOD_SLOT + k];
      table_rise_v[k] = given[RISE_SLOT + k];
    end
    for (int k = 0; k < 10; k++) charge[k] = given[CHARGE_SLOT + k];
    w9_v = given[W9_SLOT];
    inn_step_v = given[INN_STEP_SLOT];
    ibias_a = given[IBIAS_SLOT];
    vref_v = given[VREF_SLOT];
    if (seen[OFFSET_SLOT]) offset_v = given[OFFSET_SLOT];
    if (seen[NOISE_SLOT]) noise_lsb = given[NOISE_SLOT];
    if (seen[OFFSET_SLOPE_SLOT]) offset_per_lsb_v = given[OFFSET_SLOPE_SLOT];

    for (int k = 1; k < table_size; k++)
      if (table_period_ns[k] <= table_period_ns[k - 1])
        $fatal(1, "%s: periods do not ascend at period_ns_%0d", path, k);
    if (w9_v <= 0.0 || charge[9] <= 0.0 || ibias_a <= 0.0 || vref_v <= 0.0 || noise_lsb < 0.0)
      $fatal(1, "%s: w9_v, charge_9, ibias_a and vref_v must be positive and noise_lsb not negative", path);

    if ($value$plusargs("noise_seed=%d", noise_seed)) noisy = 1'b1;
  end

  // held voltage after a ramp, piecewise linear in the table and scaled by IBIAS
  function automatic real rise(real ramp_ns);
    int k;
    real slope;
    k = 0;
    while (k < table_size - 2 && ramp_ns > table_period_ns[k + 1]) k++;
    slope = (table_rise_v[k + 1] - table_rise_v[k]) / (table_period_ns[k + 1] - table_period_ns[k]);
    return (table_rise_v[k] + slope * (ramp_ns - table_period_ns[k])) * IBIAS / ibias_a;
  endfunction

  // bit weights on TOP, scaled by VREF
  function automatic real weight(int k);
    return w9_v * charge[k] / charge[9] * VREF / vref_v;
  endfunction

  function automatic real hold_noise();
    if (!noisy) return 0.0;
    return $dist_normal(noise_seed, 0, 1_000_000) / 1.0e6 * noise_lsb * weight(9) / 512.0;
  endfunction

  assign clear = RST | PDA;

  // edge core, carrier rising edges at whole multiples of RFIN from time 0
  always @(posedge ARM) begin : capture
    real period;
    real edge1_time;
    period = RFIN;
    if (!clear && period > 0.0) begin
      edge1_time = ($floor($realtime / period) + 3.0) * period + DETECTOR_NS;
      #(edge1_time - $realtime) EDGE1 = 1'b1;
      edge1_at = $realtime;
      #(period) EDGE2 = 1'b1;
      hold = rise(period) + hold_noise();
    end
  end

  // ARM falling before EDGE2 stops the ramp where it stands
  always @(negedge ARM) begin
    disable capture;
    if (EDGE1 && !EDGE2) hold = rise($realtime - edge1_at) + hold_noise();
  end

  always @(posedge clear) begin
    disable capture;
    EDGE1 = 1'b0;
    EDGE2 = 1'b0;
    hold = 0.0;
  end

  // INN's step, through the two delay cells of the STEP path
  always @(clear) begin
    if (clear) begin
      stepped = 1'b0;
    end else begin
      #(STEP_NS);
      if (!clear) stepped = 1'b1;
    end
  end

  always @(stepped or clear or VREF) INN = stepped && !clear ? inn_step_v * VREF / vref_v : 0.0;

  // capacitor DAC, a set bit pulls its bottom plate to VSSA
  always @(hold or B or clear or VREF) begin
    TOP = hold + weight(9) * (1 - B[9]);
    for (int k = 0; k < 9; k++) TOP -= weight(k) * B[k];
    if (clear) TOP = 0.0;
  end

  // comparator
  always @(posedge CLKC) begin : decide
    logic decision;
    decision = TOP - INN > offset_v + offset_per_lsb_v * (real'(B) - 512.0);
    #(DECISION_NS) COMP = decision;
  end

  always @(PDA) begin
    if (PDA) begin
      disable decide;
      COMP = 1'b0;
    end
  end

  // supplies
  always @(posedge CLK) begin
    if (!supply_warned && (VDDA - VSSA < SUPPLY_MIN || VDDA - VSSA > SUPPLY_MAX
                           || VDDD - VSSD < SUPPLY_MIN || VDDD - VSSD > SUPPLY_MAX)) begin
      $warning("weatherband: supply outside %.2f to %.2f V (VDDA %.3f V, VDDD %.3f V)",
               SUPPLY_MIN, SUPPLY_MAX, VDDA - VSSA, VDDD - VSSD);
      supply_warned = 1'b1;
    end
  end

endmodule
