`timescale 1ns / 1ps

// One power-up of cal_sar with every input x or z until reset is released,
// and en until the middle of the search. Each output bit that is x or z at
// any checked moment after reset is asserted counts once per power-up.
module reset_power_up #(
    parameter logic FILL = 1'bx,
    parameter logic CAL_ENABLE = 1'b1,
    parameter logic ENABLE = 1'b1
) (
    output int unknowns,
    output int checks,
    output bit finished
);

  localparam int OUTPUTS = 15;
  localparam int EDGES_BEFORE_ENABLE = 10;
  localparam int EDGES_AFTER_ENABLE = 30;

  logic clk = FILL;
  logic rst_n = FILL;
  logic cal_en = FILL;
  logic decision = FILL;
  logic detect = FILL;
  logic en = FILL;
  logic released = 1'b0;
  logic [5:0] trim;
  logic [5:0] dtrim;
  logic cal;
  logic done;
  logic on;
  logic [OUTPUTS-1:0] unknown_bits = '0;

  cal_sar dut (
      .clk(clk),
      .rst_n(rst_n),
      .cal_en(cal_en),
      .decision(decision),
      .detect(detect),
      .en(en),
      .trim(trim),
      .dtrim(dtrim),
      .cal(cal),
      .done(done),
      .on(on)
  );

  // comparators that balance near codes 45 and 19 once the inputs are driven
  always @(trim or released) if (released) decision = trim < 6'd45;
  always @(dtrim or released) if (released) detect = dtrim < 6'd19;

  task automatic sample();
    logic [OUTPUTS-1:0] outputs;
    outputs = {trim, dtrim, cal, done, on};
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
    cal_en = CAL_ENABLE;
    released = 1'b1;
    #1;
    sample();
    #29;
    clock_periods(EDGES_BEFORE_ENABLE);

    // en driven in the middle of the search
    en = ENABLE;
    #1;
    sample();
    clock_periods(EDGES_AFTER_ENABLE);

    unknowns = $countones(unknown_bits);
    finished = 1'b1;
  end

endmodule

module cal_sar_reset;

  localparam int POWER_UPS = 8;

  int unknowns[POWER_UPS];
  int checks[POWER_UPS];
  bit finished[POWER_UPS];

  // every mix of unknown or floating inputs, cal_en and en
  for (genvar index = 0; index < POWER_UPS; index++) begin : power_up
    reset_power_up #(
        .FILL(index % 2 ? 1'bz : 1'bx),
        .CAL_ENABLE(index / 2 % 2 ? 1'b0 : 1'b1),
        .ENABLE(index / 4 % 2 ? 1'b0 : 1'b1)
    ) copy (
        .unknowns(unknowns[index]),
        .checks(checks[index]),
        .finished(finished[index])
    );
  end

  initial begin
    int reset_checks, reset_unknowns;
    #10000;
    foreach (finished[index]) if (!finished[index]) $fatal(1, "power-up %0d did not finish", index);
    reset_checks = 0;
    reset_unknowns = 0;
    foreach (checks[index]) begin
      reset_checks += checks[index];
      reset_unknowns += unknowns[index];
    end
    $display("reset_power_ups = %0d", POWER_UPS);
    $display("reset_checks = %0d", reset_checks);
    $display("reset_unknowns = %0d", reset_unknowns);
    $display("cal_sar_reset complete");
    $finish;
  end

endmodule
