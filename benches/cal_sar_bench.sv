`timescale 1ns / 1ps

// trim DAC, comparator and buffer seen from cal_sar
module trim_path #(
    parameter real UNIT_MV = 0.33
) (
    input  logic [5:0] trim,
    output logic       comparison
);

  // buffer delay and the comparator's settling
  localparam real DELAY_NS = 3.0;
  localparam real TAU_NS = 10.0;
  localparam real STEP_NS = 0.5;

  real offset_mv;
  real input_mv;
  real target_mv;
  real alpha;
  logic [5:0] code;

  function automatic real trim_mv(input logic [5:0] value);
    return (2.0 * value - 63.0) * UNIT_MV;
  endfunction

  always @(trim) code <= #(DELAY_NS) trim;

  always @(offset_mv or code) target_mv = offset_mv - trim_mv(code);

  // The steps run a quarter step off the clock grid, so the comparison never
  // moves on the edge that samples it.
  initial begin
    offset_mv = 0.0;
    input_mv = 0.0;
    comparison = 1'b0;
    alpha = 1.0 - $exp(-STEP_NS / TAU_NS);
    #(STEP_NS / 2.0);
    forever begin
      input_mv = input_mv + (target_mv - input_mv) * alpha;
      comparison = input_mv > 0.0;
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
  // offsets this close to a comparison point may land on either side of it
  localparam real TIE_MV = 0.002;

  typedef enum {
    EN_HIGH,
    EN_LOW,
    EN_SEARCH_TOGGLE,
    EN_DONE_TOGGLE
  } enable_mode_t;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic cal_en = 1'b1;
  logic en = 1'b1;
  logic decision;
  logic detect;
  logic [5:0] trim;
  logic [5:0] dtrim;
  logic cal;
  logic done;
  logic on;

  int seed = 1;
  int random_offsets = 1000;
  int disabled_offsets = 50;
  int aborted_runs = 30;
  int enable_low_runs = 50;
  int search_toggle_runs = 50;
  int done_toggle_runs = 50;
  int opposite_offsets = 50;
  int pinned_offsets = 50;

  int offsets = 0;
  int runs = 0;
  int checks = 0;
  int failures = 0;
  int largest_code_error = 0;
  int en_toggles = 0;
  int on_changes = 0;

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

  trim_path #(.UNIT_MV(UNIT_MV)) path (
      .trim(trim),
      .comparison(decision)
  );

  trim_path #(.UNIT_MV(UNIT_MV)) detector (
      .trim(dtrim),
      .comparison(detect)
  );

  always #50 clk = ~clk;

  // every change of on, glitches of zero width included
  always @(on) on_changes++;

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

  // the code that a search of this path alone ends on
  function automatic int searched_code(input real offset_mv);
    int code;
    code = 0;
    for (int candidate = 0; candidate < 64; candidate++) if (trim_mv(candidate) < offset_mv) code = candidate;
    return code;
  endfunction

  function automatic real random_mv(input int low_uv, input int high_uv);
    return $dist_uniform(seed, low_uv, high_uv) / 1000.0;
  endfunction

  task automatic check(input bit passed, input string what, input real decision_mv, input real detect_mv);
    checks++;
    if (!passed) begin
      failures++;
      if (failures <= 20)
        $display("FAIL %s, offsets %0.4f and %0.4f mV, cal_en %b, en %b, t = %0t", what, decision_mv, detect_mv, cal_en,
                 en, $time);
    end
  endtask

  task automatic check_code(input logic [5:0] code, input string name, input real offset_mv, input real decision_mv,
                            input real detect_mv);
    int ideal, error, low, high;
    if ($isunknown(code)) begin
      check(1'b0, {name, " unknown"}, decision_mv, detect_mv);
      return;
    end
    ideal = nearest_code(offset_mv);
    error = code > ideal ? code - ideal : ideal - code;
    if (error > largest_code_error) largest_code_error = error;
    low = searched_code(offset_mv - TIE_MV);
    high = searched_code(offset_mv + TIE_MV);
    check(code == low || code == high, $sformatf("%s %0d against %0d searched alone", name, code, low), decision_mv,
          detect_mv);
  endtask

  // Toggle en at a random moment of this clock period, or leave it, and
  // check on 1 ns later.
  task automatic toggle_enable(input bit searching, output bit on_ok, output int toggled);
    on_ok = 1'b1;
    toggled = 0;
    if ($dist_uniform(seed, 0, 1) == 0) return;
    #($dist_uniform(seed, 1, 96));
    en = ~en;
    toggled = 1;
    en_toggles++;
    #1;
    on_ok = on === (searching ? 1'b1 : en);
  endtask

  // One power-up: reset from whatever state the last run left, release between
  // edges, then watch every edge. Light chips move both comparisons every edge
  // after done. An aborted run stops at abort_edge, and the next reset lands in
  // the middle of its search.
  task automatic calibrate(input real decision_mv, input real detect_mv, input bit enable, input enable_mode_t mode,
                           input int abort_edge);
    bit reset_ok, hold_ok, cal_ok, done_ok, on_ok, frozen_ok, toggle_ok;
    logic [5:0] final_trim, final_dtrim;
    int last_edge, first_change, expected_changes, toggled;

    @(negedge clk);
    #20;
    case (mode)
      EN_HIGH: en = 1'b1;
      EN_LOW: en = 1'b0;
      default: en = $dist_uniform(seed, 0, 1);
    endcase
    rst_n = 1'b0;
    cal_en = enable;
    path.offset_mv = decision_mv;
    detector.offset_mv = detect_mv;
    #1;
    reset_ok = trim === RESET_CODE && dtrim === RESET_CODE && cal === 1'b1 && done === 1'b0 && on === 1'b1;
    first_change = on_changes;
    expected_changes = 0;
    on_ok = 1'b1;
    repeat (3) begin
      @(posedge clk);
      #1;
      reset_ok &= trim === RESET_CODE && dtrim === RESET_CODE && cal === 1'b1 && done === 1'b0 && on === 1'b1;
      if (mode == EN_SEARCH_TOGGLE) begin
        toggle_enable(1'b1, toggle_ok, toggled);
        on_ok &= toggle_ok;
      end
    end
    check(reset_ok, "reset state", decision_mv, detect_mv);

    @(negedge clk);
    #10;
    rst_n = 1'b1;
    runs++;

    hold_ok = 1'b1;
    cal_ok = 1'b1;
    done_ok = 1'b1;
    frozen_ok = 1'b1;
    final_trim = 6'bx;
    final_dtrim = 6'bx;
    last_edge = abort_edge > 0 ? abort_edge : DONE_EDGE + EDGES_AFTER_DONE;
    for (int edge_count = 1; edge_count <= last_edge; edge_count++) begin
      @(posedge clk);
      #1;
      if (edge_count < FIRST_DECISION_EDGE || !enable) hold_ok &= trim === RESET_CODE && dtrim === RESET_CODE;
      cal_ok &= cal === (edge_count < DONE_EDGE);
      done_ok &= done === (edge_count >= DONE_EDGE);
      on_ok &= on === (edge_count < DONE_EDGE ? 1'b1 : en);
      if (edge_count == DONE_EDGE) begin
        final_trim = trim;
        final_dtrim = dtrim;
        if (!en) expected_changes++;
      end
      if (edge_count > DONE_EDGE) frozen_ok &= trim === final_trim && dtrim === final_dtrim;
      if (edge_count >= DONE_EDGE) begin
        path.offset_mv = edge_count % 2 ? 50.0 : -50.0;
        detector.offset_mv = edge_count % 2 ? -50.0 : 50.0;
      end
      if ((mode == EN_SEARCH_TOGGLE && edge_count < DONE_EDGE) || (mode == EN_DONE_TOGGLE && edge_count >= DONE_EDGE)) begin
        toggle_enable(edge_count < DONE_EDGE, toggle_ok, toggled);
        on_ok &= toggle_ok;
        if (edge_count >= DONE_EDGE) expected_changes += toggled;
      end
    end

    check(hold_ok, enable ? "codes left the reset code before the first decision" : "codes left the reset code with cal_en low",
          decision_mv, detect_mv);
    check(cal_ok, "cal at the wrong edge", decision_mv, detect_mv);
    check(done_ok, "done at the wrong edge", decision_mv, detect_mv);
    check(on_ok, "on low before done or apart from en after it", decision_mv, detect_mv);
    check(on_changes - first_change == expected_changes,
          $sformatf("on changed %0d times against %0d", on_changes - first_change, expected_changes), decision_mv, detect_mv);
    if (abort_edge > 0) return;

    check(frozen_ok, "code changed after done", decision_mv, detect_mv);
    if (!enable) return;

    check_code(final_trim, "trim", decision_mv, decision_mv, detect_mv);
    check_code(final_dtrim, "dtrim", detect_mv, decision_mv, detect_mv);
  endtask

  task automatic run_offsets(input real decision_mv, input real detect_mv, input bit enable, input enable_mode_t mode);
    offsets++;
    calibrate(decision_mv, detect_mv, enable, mode, 0);
  endtask

  // a run with both offsets drawn over the range and 9 mV past each end
  task automatic run_random(input bit enable, input enable_mode_t mode);
    real decision_mv, detect_mv;
    decision_mv = random_mv(-30000, 30000);
    detect_mv = random_mv(-30000, 30000);
    run_offsets(decision_mv, detect_mv, enable, mode);
  endtask

  real points_mv[$];

  initial begin
    real decision_mv, detect_mv, pinned_mv, free_mv;
    bit detect_pinned;

    void'($value$plusargs("seed=%d", seed));
    void'($value$plusargs("random_offsets=%d", random_offsets));
    void'($value$plusargs("disabled_offsets=%d", disabled_offsets));
    void'($value$plusargs("aborted_runs=%d", aborted_runs));
    void'($value$plusargs("enable_low_runs=%d", enable_low_runs));
    void'($value$plusargs("search_toggle_runs=%d", search_toggle_runs));
    void'($value$plusargs("done_toggle_runs=%d", done_toggle_runs));
    void'($value$plusargs("opposite_offsets=%d", opposite_offsets));
    void'($value$plusargs("pinned_offsets=%d", pinned_offsets));

    // either side of every comparison point and between them, then beyond
    // both ends of the range
    for (int code = 0; code < 64; code++) begin
      points_mv.push_back(trim_mv(code) - 0.02 * UNIT_MV);
      points_mv.push_back(trim_mv(code) + 0.02 * UNIT_MV);
      points_mv.push_back(trim_mv(code) + UNIT_MV);
    end
    points_mv.push_back(trim_mv(63) + 0.05);
    points_mv.push_back(trim_mv(0) - 0.05);
    points_mv.push_back(25.0);
    points_mv.push_back(-25.0);
    points_mv.push_back(60.0);
    points_mv.push_back(-60.0);
    points_mv.push_back(1000.0);
    points_mv.push_back(-1000.0);

    // each path over the points, the other at a seeded offset
    foreach (points_mv[index]) run_offsets(points_mv[index], random_mv(-30000, 30000), 1'b1, EN_HIGH);
    foreach (points_mv[index]) run_offsets(random_mv(-30000, 30000), points_mv[index], 1'b1, EN_HIGH);

    repeat (random_offsets) run_random(1'b1, EN_HIGH);

    // cal_en low keeps both reset codes, whatever en does
    repeat (disabled_offsets) run_random(1'b0, enable_mode_t'($dist_uniform(seed, 0, 3)));

    // reset in the middle of a search, then a full run from there
    repeat (aborted_runs) begin
      decision_mv = random_mv(-30000, 30000);
      detect_mv = random_mv(-30000, 30000);
      calibrate(decision_mv, detect_mv, 1'b1, EN_SEARCH_TOGGLE, $dist_uniform(seed, 1, DONE_EDGE - 1));
      run_random(1'b1, EN_HIGH);
    end

    // en low through reset and after, toggled during the search, toggled after done
    repeat (enable_low_runs) run_random(1'b1, EN_LOW);
    repeat (search_toggle_runs) run_random(1'b1, EN_SEARCH_TOGGLE);
    repeat (done_toggle_runs) run_random(1'b1, EN_DONE_TOGGLE);

    // the two comparisons disagree: offsets of opposite sign
    repeat (opposite_offsets) begin
      decision_mv = random_mv(1, 30000);
      detect_mv = -random_mv(1, 30000);
      if ($dist_uniform(seed, 0, 1)) run_offsets(decision_mv, detect_mv, 1'b1, EN_HIGH);
      else run_offsets(detect_mv, decision_mv, 1'b1, EN_HIGH);
    end

    // one path pinned past an end of its range, the other anywhere
    repeat (pinned_offsets) begin
      pinned_mv = random_mv(20800, 60000);
      if ($dist_uniform(seed, 0, 1)) pinned_mv = -pinned_mv;
      free_mv = random_mv(-30000, 30000);
      detect_pinned = $dist_uniform(seed, 0, 1);
      if (detect_pinned) run_offsets(free_mv, pinned_mv, 1'b1, EN_HIGH);
      else run_offsets(pinned_mv, free_mv, 1'b1, EN_HIGH);
    end

    $display("offsets = %0d", offsets);
    $display("runs = %0d", runs);
    $display("checks = %0d", checks);
    $display("en_toggles = %0d", en_toggles);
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
