`timescale 1ns / 1ps

// One power-up of cal_sar with every input x or z until reset is released.
// Each output bit that is x or z at any checked moment after reset is
// asserted counts once per power-up.
module reset_power_up #(
    parameter logic FILL = 1'bx,
    parameter logic ENABLE = 1'b1
) (
    output int unknowns,
    output int checks,
    output bit finished
);

  localparam int OUTPUTS = 8;
  localparam int EDGES_AFTER_RELEASE = 40;

  logic clk = FILL;
  logic rst_n = FILL;
  logic cal_en = FILL;
  logic decision = FILL;
  logic released = 1'b0;
  logic [5:0] trim;
  logic cal;
  logic done;
  logic [OUTPUTS-1:0] unknown_bits = '0;

  cal_sar dut (
      .clk(clk),
      .rst_n(rst_n),
      .cal_en(cal_en),
      .decision(decision),
      .trim(trim),
      .cal(cal),
      .done(done)
  );

  // a comparator that balances near code 45 once the inputs are driven
  always @(trim or released) if (released) decision = trim < 6'd45;

  task automatic sample();
    logic [OUTPUTS-1:0] outputs;
    outputs = {trim, cal, done};
    checks += OUTPUTS;
    for (int bit_index = 0; bit_index < OUTPUTS; bit_index++)
      if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1) unknown_bits[bit_index] = 1'b1;
  endtask

  task automatic clock_periods(input int count);
    repeat (count) begin
      clk = 1'b1;
      #1;
      sample();
      #49;
      clk = 1'b0;
      #1;
      sample();
      #49;
    end
  endtask

  initial begin
    checks = 0;
    finished = 1'b0;

    // reset with the clock stopped at x or z
    #130;
    rst_n = 1'b0;
    repeat (17) begin
      #1;
      sample();
      #9;
    end

    // clock running through reset, other inputs still undriven
    clock_periods(4);

    // release between edges
    #20;
    rst_n = 1'b1;
    cal_en = ENABLE;
    released = 1'b1;
    #1;
    sample();
    #29;
    clock_periods(EDGES_AFTER_RELEASE);

    unknowns = $countones(unknown_bits);
    finished = 1'b1;
  end

endmodule

module cal_sar_reset;

  int unknowns[4];
  int checks[4];
  bit finished[4];

  reset_power_up #(.FILL(1'bx), .ENABLE(1'b1)) unknown_enabled (
      .unknowns(unknowns[0]), .checks(checks[0]), .finished(finished[0]));
  reset_power_up #(.FILL(1'bz), .ENABLE(1'b1)) floating_enabled (
      .unknowns(unknowns[1]), .checks(checks[1]), .finished(finished[1]));
  reset_power_up #(.FILL(1'bx), .ENABLE(1'b0)) unknown_disabled (
      .unknowns(unknowns[2]), .checks(checks[2]), .finished(finished[2]));
  reset_power_up #(.FILL(1'bz), .ENABLE(1'b0)) floating_disabled (
      .unknowns(unknowns[3]), .checks(checks[3]), .finished(finished[3]));

  initial begin
    #10000;
    foreach (finished[index]) if (!finished[index]) $fatal(1, "power-up %0d did not finish", index);
    $display("reset_power_ups = 4");
    $display("reset_checks = %0d", checks[0] + checks[1] + checks[2] + checks[3]);
    $display("reset_unknowns = %0d", unknowns[0] + unknowns[1] + unknowns[2] + unknowns[3]);
    $display("cal_sar_reset complete");
    $finish;
  end

endmodule
