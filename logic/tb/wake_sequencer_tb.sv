// ==============================================================================
// wake_sequencer_tb.sv   self-checking READY timing testbench
// ==============================================================================

`timescale 1ps / 1ps

module wake_sequencer_tb #(
  parameter int FLOOR = 5
);

  localparam int     PERIOD      = 20000;
  localparam int     HALF_PERIOD = PERIOD / 2;
  localparam int     NOT_YET     = 1000;
  localparam longint TIME_LIMIT  = 64'd10_000_000_000;

  // A PD fall up to this long before an edge may be missed by the first
  // synchroniser stage, so edge 0 is then that edge or the next one.
  localparam int     MISS_WINDOW = 100;

  // ----------------------------------------------------------------------------
  // Device under test
  // ----------------------------------------------------------------------------

  logic       clk;
  logic       pd;
  logic [4:0] count;
  logic       ready;
  logic       bias_en;

  wake_sequencer #(.FLOOR(FLOOR)) dut (
    .clk     (clk),
    .pd      (pd),
    .count   (count),
    .ready   (ready),
    .bias_en (bias_en)
  );

  initial clk = 1'b0;
  always #HALF_PERIOD clk = ~clk;

  // ----------------------------------------------------------------------------
  // Failure log
  // ----------------------------------------------------------------------------

  int    failures       = 0;
  int    edges_checked  = 0;
  int    ready_rises    = 0;
  int    expected_rises = 0;
  string scenario       = "power-up";

  task automatic fail(input string message);
    failures++;
    $display("FAIL  %0d ps  %s: %s", $time, scenario, message);
  endtask

  // ----------------------------------------------------------------------------
  // Reference model
  // ----------------------------------------------------------------------------

  // Edges are counted from the nominal edge 0, the first edge at or after the
  // PD fall. When that fall lies inside MISS_WINDOW, both the nominal branch
  // and the branch one edge later are accepted until READY settles which of
  // them the device took.

  typedef enum {EITHER, NOMINAL, LATE} branch_t;

  longint  last_edge     = -PERIOD;
  longint  pd_rise       = -PERIOD;
  longint  pd_fall       = -PERIOD;
  int      edge_index    = -1;
  int      ready_nominal = NOT_YET;
  int      ready_late    = NOT_YET;
  branch_t branch        = NOMINAL;

  function automatic int ready_edge(input logic [4:0] pins);
    return ((int'(pins) > FLOOR) ? int'(pins) : FLOOR) + 2;
  endfunction

  function automatic string due_edge();
    if (branch == EITHER)
      return $sformatf("%0d or %0d", ready_nominal, ready_late);
    return $sformatf("%0d", (branch == LATE) ? ready_late : ready_nominal);
  endfunction

  // When PD falls in the same time step as the edge, pd_fall can still hold
  // the previous fall here, so a fall older than the last rise counts as close.
  task automatic start_count();
    edge_index    = 0;
    ready_nominal = NOT_YET;
    ready_late    = NOT_YET;
    branch        = (pd_fall < pd_rise || longint'($time) - pd_fall <= MISS_WINDOW) ? EITHER : NOMINAL;
  endtask

  task automatic check_edge();
    logic nominal;
    logic late;

    // PD moved after the edge, left to the PD checks
    if (pd_rise > last_edge || pd_fall > last_edge)
      return;
    edges_checked++;

    if (bias_en !== ~pd)
      fail($sformatf("BIAS_EN is %b with PD %b", bias_en, pd));

    if (pd !== 1'b0 || edge_index < 0) begin
      if (ready !== 1'b0)
        fail($sformatf("READY is %b while PD is high", ready));
      return;
    end

    nominal = (edge_index >= ready_nominal);
    late    = (edge_index >= ready_late);
    case (branch)
      EITHER:
        if (ready === nominal && ready === late)
          ;
        else if (ready === nominal)
          branch = NOMINAL;
        else if (ready === late)
          branch = LATE;
        else
          fail($sformatf("READY is %b on edge %0d, due on edge %s", ready, edge_index, due_edge()));
      NOMINAL:
        if (ready !== nominal)
          fail($sformatf("READY is %b on edge %0d, due on edge %s", ready, edge_index, due_edge()));
      LATE:
        if (ready !== late)
          fail($sformatf("READY is %b on edge %0d, due on edge %s", ready, edge_index, due_edge()));
    endcase
  endtask

  // Edge count and COUNT latch
  always @(posedge clk) begin
    last_edge = longint'($time);
    if (pd !== 1'b0)
      edge_index = -1;
    else if (edge_index < 0)
      start_count();
    else
      edge_index++;

    if (edge_index == 1)
      ready_nominal = ready_edge(count);
    if (edge_index == 2)
      ready_late = ready_edge(count) + 1;

    // The #0 lets a PD move in the same time step reach the timestamps first
    #1 #0 check_edge();
  end

  // PD events
  always @(posedge pd) begin
    pd_rise    = longint'($time);
    edge_index = -1;
    #1 if (ready !== 1'b0)
      fail($sformatf("READY is %b 1 ps after PD rose", ready));
  end

  // A fall in the same time step as an edge that has already been handled
  // makes that edge the nominal edge 0.
  always @(negedge pd) begin
    pd_fall = longint'($time);
    if (last_edge == pd_fall && edge_index < 0)
      start_count();
  end

  always @(pd) begin
    #1 if (bias_en !== ~pd)
      fail($sformatf("BIAS_EN is %b 1 ps after PD went %b", bias_en, pd));
  end

  // READY events
  always @(posedge ready) begin
    ready_rises++;
    if (pd !== 1'b0)
      fail($sformatf("READY went %b while PD is %b", ready, pd));
    if (longint'($time) != last_edge)
      fail($sformatf("READY went %b between clock edges", ready));
  end

  always @(negedge ready) begin
    if (pd !== 1'b1)
      fail($sformatf("READY went %b while PD is %b", ready, pd));
  end

  // ----------------------------------------------------------------------------
  // Stimulus
  // ----------------------------------------------------------------------------

  int fall_offsets [12] = '{-HALF_PERIOD, -7000, -3000, -5, -2, -1, 0, 1, 2, 5, 3000, 7000};
  int rise_offsets [5]  = '{-HALF_PERIOD, -4, 3, 4000, 9000};

  function automatic string describe_phase(input int offset);
    if (offset < 0)
      return $sformatf("%0d ps before an edge", -offset);
    if (offset > 0)
      return $sformatf("%0d ps after an edge", offset);
    return "on an edge";
  endfunction

  // PD moves OFFSET ps from the next rising edge, negative before it
  task automatic move_pd(input logic level, input int offset);
    @(posedge clk);
    #(PERIOD + offset) pd = level;
  endtask

  // Direct READY check at the middle of a clock cycle
  task automatic expect_ready(input logic level, input string when);
    #(HALF_PERIOD / 2);
    if (ready !== level)
      fail($sformatf("READY is %b %s, expected %b", ready, when, level));
    if (level)
      expected_rises++;
  endtask

  task automatic power_down(input int rise_offset);
    move_pd(1'b1, rise_offset);
    repeat (2) @(posedge clk);
  endtask

  // COUNT held from before the release
  task automatic release_case(input int pins, input int fall_offset, input int rise_offset);
    scenario = $sformatf("COUNT %0d, PD falls %s", pins, describe_phase(fall_offset));
    count = 5'(pins);
    move_pd(1'b0, fall_offset);
    repeat (ready_edge(5'(pins)) + 2) @(posedge clk);
    expect_ready(1'b1, "after the count");
    power_down(rise_offset);
  endtask

  // COUNT changed on a later edge, 1 ps or half a period after it
  task automatic change_case(input int first, input int second, input int change_edge,
                             input int delay, input int fall_offset);
    scenario = $sformatf("COUNT %0d to %0d %0d ps after edge %0d, PD falls %s",
                         first, second, delay, change_edge, describe_phase(fall_offset));
    count = 5'(first);
    move_pd(1'b0, fall_offset);
    repeat (change_edge + 1) @(posedge clk);
    #(delay) count = 5'(second);
    repeat (34) @(posedge clk);
    expect_ready(1'b1, "after the count");
    power_down(-HALF_PERIOD);
  endtask

  // PD pulse after edge PULSE_EDGE of the count, then a full count
  task automatic count_pulse_case(input int pins, input int pulse_edge, input int delay,
                                  input int width);
    scenario = $sformatf("COUNT %0d, %0d ps PD pulse %0d ps after edge %0d",
                         pins, width, delay, pulse_edge);
    count = 5'(pins);
    move_pd(1'b0, -HALF_PERIOD);
    repeat (pulse_edge + 1) @(posedge clk);
    #(delay) pd = 1'b1;
    #(width) pd = 1'b0;
    if (pulse_edge >= ready_edge(5'(pins)))
      expected_rises++;
    repeat (ready_edge(5'(pins)) + 2) @(posedge clk);
    expect_ready(1'b1, "after the count that follows the pulse");
    power_down(-HALF_PERIOD);
  endtask

  // PD pulse while READY is high, then a full count
  task automatic ready_pulse_case(input int pins, input int delay, input int width);
    scenario = $sformatf("COUNT %0d, %0d ps PD pulse %0d ps after an edge with READY high",
                         pins, width, delay);
    count = 5'(pins);
    move_pd(1'b0, -HALF_PERIOD);
    repeat (ready_edge(5'(pins)) + 2) @(posedge clk);
    expect_ready(1'b1, "before the pulse");
    @(posedge clk);
    #(delay) pd = 1'b1;
    #(width) pd = 1'b0;
    #(HALF_PERIOD / 4);
    if (pd === 1'b0 && ready !== 1'b0)
      fail($sformatf("READY is %b after the pulse", ready));
    repeat (ready_edge(5'(pins)) + 2) @(posedge clk);
    expect_ready(1'b1, "after the count that follows the pulse");
    power_down(-HALF_PERIOD);
  endtask

  initial begin
    count = 5'd0;
    #100 pd = 1'b1;
    repeat (2) @(posedge clk);

    // Every COUNT at every PD phase
    foreach (fall_offsets[index])
      for (int pins = 0; pins < 32; pins++)
        release_case(pins, fall_offsets[index], rise_offsets[pins % 5]);

    // COUNT changed around the release
    change_case(31, 0, 0, HALF_PERIOD, -HALF_PERIOD);
    change_case(0, 31, 0, HALF_PERIOD, -HALF_PERIOD);
    change_case(0, 31, 1, 1, -HALF_PERIOD);
    change_case(31, 0, 1, 1, -HALF_PERIOD);
    change_case(6, 20, 1, HALF_PERIOD, -HALF_PERIOD);
    change_case(20, 6, 1, HALF_PERIOD, -HALF_PERIOD);
    change_case(7, 5, 2, 1, -HALF_PERIOD);
    change_case(12, 3, 5, HALF_PERIOD, -HALF_PERIOD);
    change_case(12, 31, 11, 1, -HALF_PERIOD);
    change_case(9, 10, 1, 1, -1);
    change_case(10, 9, 1, 1, -1);
    change_case(9, 10, 1, 1, 0);
    change_case(10, 9, 1, 1, 2);

    // PD pulses during the count
    foreach (fall_offsets[index])
      count_pulse_case(9, 1, PERIOD + fall_offsets[index] - 2000, 2000);
    count_pulse_case(9, 0, HALF_PERIOD, 3);
    count_pulse_case(0, 2, HALF_PERIOD, 25000);
    count_pulse_case(5, 5, PERIOD - 2 - 1000, 1000);
    count_pulse_case(8, 8, 4, 3);
    count_pulse_case(8, 9, PERIOD - 5, 7);
    count_pulse_case(31, 17, 3000, 40000);
    count_pulse_case(31, 31, HALF_PERIOD, 3);

    // PD pulses with READY high
    ready_pulse_case(0, HALF_PERIOD, 3);
    ready_pulse_case(6, 4, 5000);
    ready_pulse_case(13, PERIOD - 3, 6);
    ready_pulse_case(31, HALF_PERIOD, 25000);

    // Coverage
    if (edges_checked == 0)
      fail("no clock edge was checked");
    if (ready_rises != expected_rises)
      fail($sformatf("READY rose %0d times, expected %0d", ready_rises, expected_rises));

    $display("checked %0d edges and %0d READY rises with FLOOR %0d", edges_checked, ready_rises, FLOOR);
    $display("failures = %0d", failures);
    $finish;
  end

  // Time-out
  initial begin
    #(TIME_LIMIT);
    fail("the stimulus did not finish");
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
