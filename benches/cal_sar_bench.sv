`timescale 1ns / 1ps

// trim DAC, post-amplifier and chip buffer seen from cal_sar
module trim_path #(
    parameter real UNIT_MV = 0.33
) (
    input  logic [5:0] trim,
    output logic       decision
);

  // chip buffer delay and the post-amplifier's settling
  localparam real DELAY_NS = 3.0;
  localparam real TAU_NS = 10.0;
  localparam real STEP_NS = 0.5;

  real offset_mv;
  real input_mv;
  real alpha;
  logic [5:0] code;

  function automatic real trim_mv(input logic [5:0] value);
    return (2.0 * value - 63.0) * UNIT_MV;
  endfunction

  always @(trim) code <= #(DELAY_NS) trim;

  // The steps run a quarter step off the clock grid, so the decision never
  // moves on the edge that samples it.
  initial begin
    offset_mv = 0.0;
    input_mv = 0.0;
    decision = 1'b0;
    alpha = 1.0 - $exp(-STEP_NS / TAU_NS);
    #(STEP_NS / 2.0);
    forever begin
      input_mv = input_mv + (offset_mv - trim_mv(code) - input_mv) * alpha;
      decision = input_mv > 0.0;
      #(STEP_NS);
    end
  end

endmodule

module cal_sar_bench;

  localparam int RESET_CODE = 32;
  localparam int DONE_EDGE = 23;
  localparam int FIRST_DECISION_EDGE = 7;
  localparam int EDGES_AFTER_DONE = 20;
  // unit current over gm of the pair at tt
  localparam real UNIT_MV = 0.33;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic cal_en = 1'b1;
  logic decision;
  logic [5:0] trim;
  logic cal;
  logic done;

  int seed = 1;
  int random_offsets = 1000;
  int disabled_offsets = 50;
  int aborted_runs = 30;

  int offsets = 0;
  int runs = 0;
  int checks = 0;
  int failures = 0;
  int largest_code_error = 0;

  cal_sar dut (
      .clk(clk),
      .rst_n(rst_n),
      .cal_en(cal_en),
      .decision(decision),
      .trim(trim),
      .cal(cal),
      .done(done)
  );

  trim_path #(.UNIT_MV(UNIT_MV)) path (
      .trim(trim),
      .decision(decision)
  );

  always #50 clk = ~clk;

  function automatic real trim_mv(input int code);
    return (2.0 * code - 63.0) * UNIT_MV;
  endfunction

  function automatic int nearest_code(input real offset_mv);
    int code;
    code = $rtoi((offset_mv / UNIT_MV + 63.0) / 2.0 + 0.5 + 64.0) - 64;
    if (code < 0) code = 0;
    if (code > 63) code = 63;
    return code;
  endfunction

  task automatic check(input bit passed, input string what, input real offset_mv);
    checks++;
    if (!passed) begin
      failures++;
      if (failures <= 20) $display("FAIL %s, offset %0.4f mV, cal_en %b, t = %0t", what, offset_mv, cal_en, $time);
    end
  endtask

  // One power-up: reset from whatever state the last run left, release between
  // edges, then watch every edge. Light chips move the decision every edge
  // after done. An aborted run stops at abort_edge, and the next reset lands in
  // the middle of its search.
  task automatic calibrate(input real offset_mv, input bit enable, input int abort_edge);
    bit reset_ok, hold_ok, cal_ok, done_ok, frozen_ok;
    logic [5:0] final_code;
    int ideal, error, last_edge;

    @(negedge clk);
    #20;
    rst_n = 1'b0;
    cal_en = enable;
    path.offset_mv = offset_mv;
    #1;
    reset_ok = trim === RESET_CODE && cal === 1'b1 && done === 1'b0;
    repeat (3) @(posedge clk);
    #1;
    reset_ok &= trim === RESET_CODE && cal === 1'b1 && done === 1'b0;
    check(reset_ok, "reset state", offset_mv);

    @(negedge clk);
    #10;
    rst_n = 1'b1;
    runs++;

    hold_ok = 1'b1;
    cal_ok = 1'b1;
    done_ok = 1'b1;
    frozen_ok = 1'b1;
    final_code = 6'bx;
    last_edge = abort_edge > 0 ? abort_edge : DONE_EDGE + EDGES_AFTER_DONE;
    for (int edge_count = 1; edge_count <= last_edge; edge_count++) begin
      @(posedge clk);
      #1;
      if (edge_count < FIRST_DECISION_EDGE || !enable) hold_ok &= trim === RESET_CODE;
      cal_ok &= cal === (edge_count < DONE_EDGE);
      done_ok &= done === (edge_count >= DONE_EDGE);
      if (edge_count == DONE_EDGE) final_code = trim;
      if (edge_count > DONE_EDGE) frozen_ok &= trim === final_code;
      if (edge_count >= DONE_EDGE) path.offset_mv = edge_count % 2 ? 50.0 : -50.0;
    end

    check(hold_ok, enable ? "trim left the reset code before the first decision" : "trim left the reset code with cal_en low", offset_mv);
    check(cal_ok, "cal at the wrong edge", offset_mv);
    check(done_ok, "done at the wrong edge", offset_mv);
    if (abort_edge > 0) return;

    check(frozen_ok, "code changed after done", offset_mv);
    if (!enable) return;

    ideal = nearest_code(offset_mv);
    if ($isunknown(final_code)) begin
      check(1'b0, "final code unknown", offset_mv);
      return;
    end
    error = final_code > ideal ? final_code - ideal : ideal - final_code;
    if (error > largest_code_error) largest_code_error = error;
    if (offset_mv > trim_mv(63)) check(final_code == 63, "code short of the top end", offset_mv);
    else if (offset_mv < trim_mv(0)) check(final_code == 0, "code short of the bottom end", offset_mv);
    else check(error <= 1, $sformatf("code %0d against ideal %0d", final_code, ideal), offset_mv);
  endtask

  task automatic run_offset(input real offset_mv, input bit enable);
    offsets++;
    calibrate(offset_mv, enable, 0);
  endtask

  initial begin
    real offset_mv;

    void'($value$plusargs("seed=%d", seed));
    void'($value$plusargs("random_offsets=%d", random_offsets));
    void'($value$plusargs("disabled_offsets=%d", disabled_offsets));
    void'($value$plusargs("aborted_runs=%d", aborted_runs));

    // either side of every comparison point, and between them
    for (int code = 0; code < 64; code++) begin
      run_offset(trim_mv(code) - 0.02 * UNIT_MV, 1'b1);
      run_offset(trim_mv(code) + 0.02 * UNIT_MV, 1'b1);
      run_offset(trim_mv(code) + UNIT_MV, 1'b1);
    end

    // beyond both ends of the trim range
    run_offset(trim_mv(63) + 0.05, 1'b1);
    run_offset(trim_mv(0) - 0.05, 1'b1);
    run_offset(25.0, 1'b1);
    run_offset(-25.0, 1'b1);
    run_offset(60.0, 1'b1);
    run_offset(-60.0, 1'b1);
    run_offset(1000.0, 1'b1);
    run_offset(-1000.0, 1'b1);

    // seeded offsets over the range and 9 mV past each end
    repeat (random_offsets) begin
      offset_mv = $dist_uniform(seed, -30000, 30000) / 1000.0;
      run_offset(offset_mv, 1'b1);
    end

    // cal_en low keeps the reset code
    repeat (disabled_offsets) begin
      offset_mv = $dist_uniform(seed, -30000, 30000) / 1000.0;
      run_offset(offset_mv, 1'b0);
    end

    // reset in the middle of a search, then a full run from there
    repeat (aborted_runs) begin
      offset_mv = $dist_uniform(seed, -30000, 30000) / 1000.0;
      calibrate(offset_mv, 1'b1, $dist_uniform(seed, 1, DONE_EDGE - 1));
      offset_mv = $dist_uniform(seed, -30000, 30000) / 1000.0;
      run_offset(offset_mv, 1'b1);
    end

    $display("offsets = %0d", offsets);
    $display("runs = %0d", runs);
    $display("checks = %0d", checks);
    $display("largest_code_error = %0d", largest_code_error);
    $display("failures = %0d", failures);
    $display("cal_sar_bench complete");
    $finish;
  end

  // watchdog by simulated time, far beyond the longest list of runs
  initial begin
    #(1.0e9);
    $fatal(1, "cal_sar_bench did not finish");
  end

endmodule
