`timescale 1ns / 1ps

module controller (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       PD,
    input  logic       COMP,
    input  logic       EDGE1,
    input  logic       EDGE2,
    output logic       PDA,
    output logic       RST,
    output logic       ARM,
    output logic       CLKC,
    output logic [9:0] B,
    output logic [9:0] CODE,
    output logic       VALID
);

  localparam int FRAME_CYCLES = 20;
  localparam int SETTLE_CYCLES = 12;
  localparam int FIRST_TRIAL = 3;
  localparam int LAST_TRIAL = 12;
  localparam int RESULT_CYCLE = 13;
  localparam logic [9:0] IDLE_B = 10'b10_0000_0000;

  logic       hold_n;
  logic [1:0] release_sync;
  logic [3:0] settle_count;
  logic       running;
  logic [4:0] cycle;
  logic       arm_window;
  logic       arm_late;
  logic       trial_window;
  logic [9:0] trial;
  logic [1:0] edge1_sync;
  logic [1:0] edge2_sync;
  logic       edges_seen;

  // power-down and reset both hold the analog blocks off at once
  assign hold_n = RST_N & ~PD;

  // release synchroniser, set asynchronously
  always_ff @(posedge CLK or negedge hold_n) begin
    if (!hold_n) release_sync <= 2'b11;
    else release_sync <= {release_sync[0], 1'b0};
  end

  assign PDA = release_sync[1];

  // analog settling after release
  always_ff @(posedge CLK or negedge hold_n) begin
    if (!hold_n) begin
      settle_count <= '0;
      running <= 1'b0;
    end else if (!PDA && !running) begin
      if (settle_count == SETTLE_CYCLES - 1) running <= 1'b1;
      else settle_count <= settle_count + 4'd1;
    end
  end

  // frame counter
  always_ff @(posedge CLK or negedge hold_n) begin
    if (!hold_n) cycle <= '0;
    else if (!running) cycle <= '0;
    else if (cycle == FRAME_CYCLES - 1) cycle <= '0;
    else cycle <= cycle + 5'd1;
  end

  // reset in cycle 0, also while idle or powered down
  always_ff @(posedge CLK or negedge hold_n) begin
    if (!hold_n) RST <= 1'b1;
    else if (!running) RST <= 1'b1;
    else RST <= (cycle == FRAME_CYCLES - 1);
  end

  // ARM rises on the falling edge in cycle 1 and falls at the end of cycle 2
  always_ff @(posedge CLK or negedge hold_n) begin
    if (!hold_n) arm_window <= 1'b0;
    else arm_window <= running && (cycle == 0 || cycle == 1);
  end

  always_ff @(negedge CLK or negedge hold_n) begin
    if (!hold_n) arm_late <= 1'b0;
    else arm_late <= arm_window;
  end

  assign ARM = arm_window & arm_late;

  // comparator clock in the second half of every trial cycle
  always_ff @(posedge CLK or negedge hold_n) begin
    if (!hold_n) trial_window <= 1'b0;
    else trial_window <= running && (cycle >= FIRST_TRIAL - 1) && (cycle <= LAST_TRIAL - 1);
  end

  // trial_window changes only while CLK is high, so the gate cannot glitch
  assign CLKC = trial_window & ~CLK;

  // edge flags from the core, level until the next reset
  always_ff @(posedge CLK or negedge hold_n) begin
    if (!hold_n) begin
      edge1_sync <= '0;
      edge2_sync <= '0;
    end else begin
      edge1_sync <= {edge1_sync[0], EDGE1};
      edge2_sync <= {edge2_sync[0], EDGE2};
    end
  end

  // the edges are judged as they stood when ARM fell, two cycles later
  always_ff @(posedge CLK or negedge hold_n) begin
    if (!hold_n) edges_seen <= 1'b0;
    else if (running && cycle == FIRST_TRIAL + 1) edges_seen <= edge1_sync[1] & edge2_sync[1];
  end

  // search, a set bit pulls its bottom plate to VSSA
  // bit 9 idles set, so TOP ramps with its plate at VSSA and the first decision needs no trial
  always_ff @(posedge CLK or negedge hold_n) begin
    if (!hold_n) begin
      B <= IDLE_B;
      trial <= '0;
    end else if (!running || cycle == FRAME_CYCLES - 1) begin
      B <= IDLE_B;
      trial <= '0;
    end else if (cycle == FIRST_TRIAL - 1) begin
      trial <= IDLE_B;
    end else if (cycle >= FIRST_TRIAL && cycle <= LAST_TRIAL) begin
      trial <= trial >> 1;
      B <= (COMP ? B : (B & ~trial)) | (trial >> 1);
    end
  end

  // result, VALID drops at once on power-down and CODE holds
  always_ff @(posedge CLK or negedge RST_N) begin
    if (!RST_N) CODE <= '0;
    else if (running && cycle == RESULT_CYCLE - 1) CODE <= COMP ? B : (B & ~trial);
  end

  always_ff @(posedge CLK or negedge hold_n) begin
    if (!hold_n) VALID <= 1'b0;
    else if (running && cycle == RESULT_CYCLE - 1) VALID <= edges_seen;
  end

endmodule
