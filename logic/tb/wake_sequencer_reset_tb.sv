// ==============================================================================
// wake_sequencer_reset_tb.sv   unknown outputs after the PD clear
// ==============================================================================

`timescale 1ps / 1ps

module wake_sequencer_reset_tb;

  localparam int PERIOD = 20000;

  // ----------------------------------------------------------------------------
  // Device under test
  // ----------------------------------------------------------------------------

  // Nothing in this testbench may set a register of the device, so every
  // register keeps the unknown start value until PD clears it.

  logic       clk;
  logic       pd;
  logic [4:0] count;
  logic       ready;
  logic       bias_en;

  wake_sequencer dut (
    .clk     (clk),
    .pd      (pd),
    .count   (count),
    .ready   (ready),
    .bias_en (bias_en)
  );

  initial clk = 1'b0;
  always #(PERIOD / 2) clk = ~clk;

  // ----------------------------------------------------------------------------
  // Output count
  // ----------------------------------------------------------------------------

  int unknown_outputs = 0;

  task automatic count_unknown(input string when);
    logic [1:0] outputs;
    string      names [2] = '{"BIAS_EN", "READY"};

    outputs = {ready, bias_en};
    for (int index = 0; index < 2; index++)
      if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1) begin
        unknown_outputs++;
        $display("UNKNOWN  %0d ps  %s is %b %s", $time, names[index], outputs[index], when);
      end
  endtask

  // ----------------------------------------------------------------------------
  // Stimulus
  // ----------------------------------------------------------------------------

  // PD is asserted before the first rising edge, so only the asynchronous
  // clear can give the registers a value.
  initial begin
    count = 5'd7;
    pd    = 1'b0;
    #(PERIOD / 4);

    if (ready !== 1'bx) begin
      $display("reset test void: READY is %b before PD is asserted, so a register is initialised", ready);
      $finish;
    end

    pd = 1'b1;
    #1 count_unknown("after the clear");

    repeat (3) @(posedge clk);
    #1 count_unknown("after three clock edges with PD high");

    $display("reset_unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
