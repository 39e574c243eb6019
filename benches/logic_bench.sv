`timescale 1ns / 1ps

module tb_logic;

  localparam real HALF = 333.333;
  localparam real CHECK = 60.0;
  localparam real SHIFT_HALF = 10.0;
  localparam real VR = 0.5;
  localparam real STEP = 0.001;
  localparam logic [12:0] DEFAULT_SETTING = {1'b0, 6'd32, 6'd32};

  // a near-threshold residue lies NEAR from its threshold; every other residue must keep GUARD,
  // which is a hundred times what A beta = 1e12 can move a residue after eleven passes
  localparam real NEAR = 1.0e-6;
  localparam real GUARD = 1.0e-7;

  logic        clk = 1'b0;
  logic        rst_n;
  logic        start = 1'b0;
  real         vin = 0.0;
  logic        sclk = 1'b0, sdi = 1'b0, scap = 1'b0, supd = 1'b0;
  logic        first, first_swap, dvalid, sdo, swap;
  logic [9:0]  dout;
  logic [12:0] dext;
  logic [5:0]  trim_a, trim_b;

  adc_model dut (.*);

  always #(HALF) clk = !clk;

  integer run_seed = 1;
  integer seed;
  integer checks = 0;
  integer failures = 0;

  // setting {swap, trim_b, trim_a} as written through the chain, and the trim slopes given to
  // the model
  logic [12:0] setting = DEFAULT_SETTING;
  real         step_a = 0.0, step_b = 0.0;

  task automatic fail(input string message);
    failures++;
    $display("FAIL %0t %s", $realtime, message);
  endtask

  task automatic expect_equal(input string what, input integer got, input integer want);
    checks++;
    if (got !== want) fail($sformatf("%s %0d, expected %0d", what, got, want));
  endtask

  task automatic expect_true(input string what, input logic condition);
    checks++;
    if (condition !== 1'b1) fail(what);
  endtask

  function automatic real magnitude(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  function automatic real ratio_of(input logic [5:0] code, input real step);
    return 1.0 + (code - 32.0) * step;
  endfunction

  // ideal RSD loop, r(k) = (1 + C1/C2) r(k-1) - d(k) (C1/C2) Vr with thresholds at +-Vr/4;
  // set A amplifies with d1, d3 ... d11 in a normal frame and set B in a swapped one
  integer ideal_digit[1:12];
  integer ideal_dout, ideal_dext, ideal_packed;
  real    ideal_margin;

  task automatic ideal_frame(input real pixel, input logic swapped);
    real    residue, ratio;
    integer k, raw;
    residue = pixel;
    raw = 0;
    ideal_dext = 0;
    ideal_packed = 0;
    ideal_margin = 1.0e9;
    for (k = 1; k <= 12; k++) begin
      if (magnitude(magnitude(residue) - VR / 4.0) < ideal_margin)
        ideal_margin = magnitude(magnitude(residue) - VR / 4.0);
      if (residue > VR / 4.0) ideal_digit[k] = 1;
      else if (residue < -VR / 4.0) ideal_digit[k] = -1;
      else ideal_digit[k] = 0;
      if (k <= 11) raw += ideal_digit[k] * (1 << (11 - k));
      ideal_dext += ideal_digit[k] * (1 << (12 - k));
      ideal_packed |= (ideal_digit[k] + 1) << (2 * (k - 1));
      if ((k % 2 == 1) != swapped) ratio = ratio_of(setting[5:0], step_a);
      else ratio = ratio_of(setting[11:6], step_b);
      residue = (1.0 + ratio) * residue - ideal_digit[k] * ratio * VR;
    end
    ideal_dout = (raw + 2048) / 4;
  endtask

  function automatic integer unpack_digit(input integer packed_digits, input integer k);
    return ((packed_digits >> (2 * (k - 1))) & 3) - 1;
  endfunction

  // inputs still to convert, one taken at each frame decision
  real plan[$];

  // frames in flight: decision edge, mode, expected digits and result
  integer frame_edge[$];
  integer frame_swapped[$];
  integer frame_digits[$];
  integer frame_dout[$];
  integer frame_dext[$];

  integer edge_count = 0;
  integer frames = 0;
  integer swapped_frames = 0;
  integer cancelled = 0;
  integer loads = 0;
  integer dvalid_rises = 0;
  integer valid_halves = 0;
  logic [9:0]  exp_dout = '0;
  logic [12:0] exp_dext = '0;
  integer last_dout = -1;
  integer result_dout[$];
  integer digit_count[1:12][0:2];

  always @(posedge dvalid) dvalid_rises++;

  // a frame is decided where its H0 level rises: first at a falling clock edge, first_swap at
  // a rising one in test mode
  always @(posedge first or posedge first_swap) begin : decision
    real    pixel;
    logic   swapped;
    integer k;
    swapped = clk;
    expect_equal("frame mode", swapped, setting[12]);
    expect_equal("H0 levels {first_swap, first}", {first_swap, first},
                 swapped ? 2'b10 : 2'b01);
    if (plan.size() == 0) begin
      fail("a frame started with no input planned");
      pixel = 0.0;
    end else begin
      pixel = plan.pop_front();
    end
    vin = pixel;
    ideal_frame(pixel, swapped);
    checks++;
    if (ideal_margin < GUARD)
      fail($sformatf("input %g comes within %g V of a threshold", pixel, ideal_margin));
    for (k = 1; k <= 12; k++) digit_count[k][ideal_digit[k] + 1]++;
    frame_edge.push_back(edge_count);
    frame_swapped.push_back(swapped);
    frame_digits.push_back(ideal_packed);
    frame_dout.push_back(ideal_dout);
    frame_dext.push_back(ideal_dext);
    frames++;
    if (swapped) swapped_frames++;
  end

  // reset drops every frame in flight and the setting
  always @(negedge rst_n) begin
    cancelled += frame_edge.size();
    frame_edge.delete();
    frame_swapped.delete();
    frame_digits.delete();
    frame_dout.delete();
    frame_dext.delete();
    valid_halves = 0;
    exp_dout = '0;
    exp_dext = '0;
    setting = DEFAULT_SETTING;
  end

  function automatic integer held(input logic high, input logic low);
    return high ? 1 : low ? 0 : -1;
  endfunction

  // every edge ends one half period: d(k) of a frame decided at edge e is held from edge
  // e + 1 + k by the set that sampled, and the result loads at edge e + 14
  always @(clk) begin : watch
    integer here, index, k, seen;
    logic   on_a;
    edge_count++;
    here = edge_count;
    #(CHECK);

    if (rst_n === 1'b1) begin
      for (index = 0; index < frame_edge.size(); index++) begin
        k = here - frame_edge[index] - 1;
        if (k >= 1 && k <= 12) begin
          on_a = (k % 2 == 1) != frame_swapped[index];
          seen = on_a ? held(dut.ha, dut.la) : held(dut.hb, dut.lb);
          expect_equal($sformatf("digit d%0d held by set %s", k, on_a ? "A" : "B"), seen,
                       unpack_digit(frame_digits[index], k));
        end
      end

      if (valid_halves > 0) valid_halves--;
      if (frame_edge.size() > 0 && frame_edge[0] + 14 <= here) begin
        if (frame_edge[0] + 14 < here) fail("a frame passed its load edge");
        exp_dout = 10'(frame_dout[0]);
        exp_dext = 13'(frame_dext[0]);
        valid_halves = 12;
        loads++;
        last_dout = dout;
        result_dout.push_back(dout);
        void'(frame_edge.pop_front());
        void'(frame_swapped.pop_front());
        void'(frame_digits.pop_front());
        void'(frame_dout.pop_front());
        void'(frame_dext.pop_front());
      end
    end

    checks++;
    if ((^{first, first_swap, dvalid, dout, dext, trim_a, trim_b, swap}) === 1'bx)
      fail($sformatf("unknown output first=%b first_swap=%b dvalid=%b dout=%b dext=%b setting=%b",
                     first, first_swap, dvalid, dout, dext, {swap, trim_b, trim_a}));
    else if (dvalid !== (valid_halves > 0) || dout !== exp_dout || dext !== exp_dext)
      fail($sformatf("dvalid %b/%b dout %0d/%0d dext %0d/%0d", dvalid, valid_halves > 0, dout,
                     exp_dout, $signed(dext), $signed(exp_dext)));
    checks++;
    if ({swap, trim_b, trim_a} !== setting)
      fail($sformatf("setting %b, expected %b", {swap, trim_b, trim_a}, setting));
  end

  // serial port
  task automatic sclk_cycle(input logic data, input logic capture);
    sdi  = data;
    scap = capture;
    #(SHIFT_HALF) sclk = 1'b1;
    #(SHIFT_HALF) sclk = 1'b0;
    scap = 1'b0;
  endtask

  // sclk runs from just after one edge check to before the next, so no check meets a change
  task automatic clear_of_checks;
    @(clk);
    #(CHECK + 5.0);
  endtask

  task automatic write_setting(input logic [12:0] value);
    integer k;
    clear_of_checks();
    for (k = 0; k <= 12; k++) sclk_cycle(value[k], 1'b0);
    sdi  = 1'b0;
    supd = 1'b1;
    #(SHIFT_HALF) sclk = 1'b1;
    setting = value;
    #(SHIFT_HALF) sclk = 1'b0;
    supd = 1'b0;
    #(1.0);
    expect_equal("trim_a", trim_a, value[5:0]);
    expect_equal("trim_b", trim_b, value[11:6]);
    expect_equal("swap", swap, value[12]);
  endtask

  task automatic read_extended(output logic [12:0] word);
    integer k;
    clear_of_checks();
    sclk_cycle(1'b0, 1'b1);
    for (k = 0; k <= 12; k++) begin
      word[k] = sdo;
      sclk_cycle(1'b0, 1'b0);
    end
  endtask

  // stimulus: start moves in the middle of the clock's high half
  task automatic periods(input integer count);
    repeat (count) @(posedge clk);
    #(HALF / 2);
  endtask

  task automatic settle(input integer halves);
    repeat (halves) @(clk);
    #(HALF / 2);
  endtask

  // start drops half a period after the last planned input is taken
  task automatic take_plan(input string label);
    integer waited;
    waited = 14 * plan.size() + 8;
    while (plan.size() > 0 && waited > 0) begin
      @(clk);
      #(1.0);
      waited--;
    end
    #(HALF / 2) start = 1'b0;
    if (plan.size() > 0) begin
      fail($sformatf("%s: %0d inputs never converted", label, plan.size()));
      plan.delete();
    end
  endtask

  task automatic run_frames(input string label);
    integer count, loaded, risen;
    count = plan.size();
    loaded = loads;
    risen = dvalid_rises;
    periods(1);
    start = 1'b1;
    take_plan(label);
    settle(30);
    expect_equal({label, " results"}, loads - loaded, count);
    expect_equal({label, " dvalid rises"}, dvalid_rises - risen, 1);
  endtask

  task automatic single_start(input string label, input real pixel);
    integer loaded, risen;
    loaded = loads;
    risen = dvalid_rises;
    plan.push_back(pixel);
    periods(1);
    start = 1'b1;
    periods(1);
    start = 1'b0;
    settle(40);
    expect_equal({label, " results"}, loads - loaded, 1);
    expect_equal({label, " dvalid rises"}, dvalid_rises - risen, 1);
    if (plan.size() > 0) begin
      fail($sformatf("%s: the input was never converted", label));
      plan.delete();
    end
  endtask

  // known answers, also a check of the bench's own loop
  localparam int KNOWN = 14;
  real    known_input[KNOWN] = '{0.3, -0.3, 0.0, -150.0e-6, 0.2, -0.2, 0.4999, -0.4999, 0.5, -0.5,
                                 0.6, -0.6, 0.9, -0.9};
  integer known_dout[KNOWN] = '{819, 204, 512, 511, 716, 307, 1023, 0, 1023, 0, 1023, 0, 1023, 0};
  integer known_dext[KNOWN] = '{2458, -2458, 0, -1, 1638, -1638, 4095, -4095, 4095, -4095, 4095,
                                -4095, 4095, -4095};

  task automatic plan_known;
    integer index;
    for (index = 0; index < KNOWN; index++) plan.push_back(known_input[index]);
  endtask

  function automatic real uniform(input real low, input real high);
    return low + (high - low) * ($unsigned($random(seed)) / 4294967296.0);
  endfunction

  // a full-scale input that keeps GUARD from every threshold
  task automatic plan_random(input integer count);
    real    pixel;
    integer index;
    for (index = 0; index < count; index++) begin
      do begin
        pixel = uniform(-VR, VR);
        ideal_frame(pixel, 1'b0);
      end while (ideal_margin < GUARD);
      plan.push_back(pixel);
    end
  endtask

  // an input whose residue r(k-1) lies at a threshold plus offset, with random digits d1 to
  // d(k-1) found backwards: r(j-1) = (r(j) + d(j) Vr) / 2 must decide d(j)
  function automatic real near_input(input integer k, input real target);
    real    residue;
    integer j, digit;
    residue = target;
    for (j = k - 1; j >= 1; j--) begin
      do digit = integer'($unsigned($random(seed)) % 3) - 1;
      while ((digit == 0 && magnitude(residue) >= VR / 2.0) || (digit == 1 && residue <= -VR / 2.0)
             || (digit == -1 && residue >= VR / 2.0));
      residue = (residue + digit * VR) / 2.0;
    end
    return residue;
  endfunction

  task automatic plan_thresholds;
    integer k, tries, threshold, side;
    real    pixel, target;
    for (k = 1; k <= 12; k++) begin
      for (threshold = -1; threshold <= 1; threshold += 2) begin
        for (side = -1; side <= 1; side += 2) begin
          target = threshold * VR / 4.0 + side * NEAR;
          tries = 0;
          do begin
            pixel = near_input(k, target);
            ideal_frame(pixel, 1'b0);
            tries++;
          end while (ideal_margin < GUARD && tries < 50);
          checks++;
          if (ideal_digit[k] != (threshold * side > 0 ? threshold : 0))
            fail($sformatf("near-threshold input %g gives d%0d = %0d", pixel, k, ideal_digit[k]));
          plan.push_back(pixel);
        end
      end
    end
  endtask

  task automatic wait_frames(input string label, input integer count);
    integer waited;
    waited = 12 * count + 8;
    while (frames < count && waited > 0) begin
      @(clk);
      #(1.0);
      waited--;
    end
    if (frames < count) fail($sformatf("%s: %0d frames, expected %0d", label, frames, count));
  endtask

  // reset a given number of half periods after a frame's decision, frames running back to back;
  // with start held through the reset, normal frames must follow at once, otherwise nothing
  // may load until the next start
  task automatic reset_during(input string label, input logic [12:0] value, input integer frame,
                              input integer halves, input logic start_held);
    integer loaded, risen, dropped;
    if (value != setting) write_setting(value);
    plan_random(frame + 4);
    periods(1);
    start = 1'b1;
    wait_frames(label, frames + frame);
    settle(halves);
    loaded = loads;
    risen = dvalid_rises;
    dropped = cancelled;
    rst_n = 1'b0;
    start = start_held;
    plan.delete();
    #(2 * HALF);
    expect_true({label, ", a frame was in flight"}, cancelled > dropped);
    if (start_held) plan_known();
    rst_n = 1'b1;
    settle(1);
    expect_equal({label, ", setting"}, {swap, trim_b, trim_a}, DEFAULT_SETTING);
    if (start_held) begin
      take_plan(label);
      settle(30);
      expect_equal({label, ", results with start held"}, loads - loaded, KNOWN);
    end else begin
      settle(40);
      expect_equal({label, ", results"}, loads - loaded, 0);
      expect_equal({label, ", dvalid rises"}, dvalid_rises - risen, 0);
      plan_random(4);
      run_frames({label, ", frames after"});
    end
  endtask

  logic [12:0] shifted;
  integer index, start_count, normal_first, swapped_start, loads_start;
  real    trim_input = 0.3;

  initial begin
    void'($value$plusargs("seed=%d", run_seed));
    seed = run_seed;
    for (int k = 1; k <= 12; k++)
      for (int value = 0; value < 3; value++) digit_count[k][value] = 0;

    // reset falls after time zero, where a change can come before the flops wait for it
    #(1.0);
    rst_n = 1'b0;

    // ideal blocks, after the model's own initial values
    dut.vr = VR;
    dut.a_beta = 1.0e12;
    dut.ratio_a = 1.0;
    dut.ratio_b = 1.0;
    dut.code_held_a = 32.0;
    dut.code_held_b = 32.0;
    dut.ratio_step_a = 0.0;
    dut.ratio_step_b = 0.0;
    dut.residual_a_plus = 0.0;
    dut.residual_a_minus = 0.0;
    dut.residual_b_plus = 0.0;
    dut.residual_b_minus = 0.0;
    dut.threshold_high = VR / 4.0;
    dut.threshold_low = -VR / 4.0;
    dut.noise_pass = 0.0;

    for (index = 0; index < KNOWN; index++) begin
      ideal_frame(known_input[index], 1'b0);
      expect_equal($sformatf("bench loop dout at %g", known_input[index]), ideal_dout,
                   known_dout[index]);
      expect_equal($sformatf("bench loop dext at %g", known_input[index]), ideal_dext,
                   known_dext[index]);
    end
    ideal_frame(-150.0e-6, 1'b0);
    for (int k = 1; k <= 11; k++)
      expect_equal($sformatf("bench loop mid-scale d%0d", k), ideal_digit[k], k == 11 ? -1 : 0);

    #(HALF * 1.5) rst_n = 1'b1;
    periods(2);

    // back to back, then a single start
    start_count = result_dout.size();
    plan_known();
    plan_random(40);
    run_frames("back to back");
    normal_first = start_count;
    single_start("single start", 0.3);
    expect_equal("single start dout", last_dout, 819);

    // test mode gives the same codes
    write_setting({1'b1, 6'd32, 6'd32});
    start_count = result_dout.size();
    plan_known();
    run_frames("test mode back to back");
    for (index = 0; index < KNOWN; index++)
      expect_equal($sformatf("test mode code at %g", known_input[index]),
                   result_dout[start_count + index], result_dout[normal_first + index]);
    plan_random(40);
    run_frames("test mode random");
    single_start("test mode single start", -150.0e-6);
    expect_equal("test mode single start dout", last_dout, 511);

    // swap changed between frames
    for (index = 0; index < 8; index++) begin
      write_setting({1'(index % 2 == 0), 6'd32, 6'd32});
      plan.push_back(known_input[index]);
      plan.push_back(known_input[KNOWN - 1 - index]);
      run_frames($sformatf("swap changed, pair %0d", index));
    end
    write_setting(DEFAULT_SETTING);

    // swap written just after each decision while start stays high
    plan_random(12);
    start_count = frames;
    loads_start = loads;
    swapped_start = swapped_frames;
    periods(1);
    start = 1'b1;
    for (int change = 1; change <= 8; change++) begin
      wait_frames("swap changed back to back", start_count + change);
      write_setting({!setting[12], 6'd32, 6'd32});
    end
    take_plan("swap changed back to back");
    settle(30);
    expect_equal("swap changed back to back, results", loads - loads_start, 12);
    expect_equal("swap changed back to back, swapped frames", swapped_frames - swapped_start, 4);
    write_setting(DEFAULT_SETTING);

    // reset in the middle of a frame, in H11 of a test mode frame, and in the half period
    // before a load
    reset_during("reset mid-frame", DEFAULT_SETTING, 3, 5, 1'b0);
    reset_during("reset in test mode H11", {1'b1, 6'd40, 6'd20}, 2, 12, 1'b1);
    reset_during("reset before a load", DEFAULT_SETTING, 2, 13, 1'b0);

    // trim register: each set takes its own code, the model's slope moves a known result
    dut.ratio_step_a = STEP;
    dut.ratio_step_b = STEP;
    step_a = STEP;
    step_b = STEP;
    single_start("untrimmed", trim_input);
    expect_equal("untrimmed dout", last_dout, 819);
    write_setting({1'b0, 6'd32, 6'd63});
    single_start("trim_a 63", trim_input);
    expect_equal("trim_a 63 dout", last_dout, 814);
    write_setting({1'b0, 6'd5, 6'd32});
    single_start("trim_b 5", trim_input);
    expect_equal("trim_b 5 dout", last_dout, 818);
    write_setting({1'b0, 6'd5, 6'd63});
    single_start("both trimmed", trim_input);
    expect_equal("both trimmed dout", last_dout, 813);
    read_extended(shifted);
    expect_equal("extended code shifted out", $signed(shifted), 2411);
    write_setting({1'b1, 6'd5, 6'd63});
    single_start("both trimmed, test mode", trim_input);
    expect_equal("both trimmed, test mode dout", last_dout, 823);
    read_extended(shifted);
    expect_equal("test mode extended code shifted out", $signed(shifted), 2490);
    expect_equal("dext after the readout", $signed(dext), 2490);
    plan_known();
    run_frames("trimmed, test mode back to back");
    read_extended(shifted);
    expect_equal("last extended code shifted out", $signed(shifted), known_dext[KNOWN - 1]);
    write_setting(DEFAULT_SETTING);
    dut.ratio_step_a = 0.0;
    dut.ratio_step_b = 0.0;
    step_a = 0.0;
    step_b = 0.0;

    // inputs just either side of every threshold, in both modes
    plan_thresholds();
    run_frames("thresholds");
    write_setting({1'b1, 6'd32, 6'd32});
    plan_thresholds();
    run_frames("thresholds, test mode");
    write_setting(DEFAULT_SETTING);

    // every digit position took every value
    for (int k = 1; k <= 12; k++)
      for (int value = 0; value < 3; value++)
        expect_true($sformatf("d%0d never took %0d", k, value - 1), digit_count[k][value] > 0);
    expect_equal("frames left in flight", frame_edge.size(), 0);
    expect_equal("results", loads, frames - cancelled);

    $display("logic bench seed %0d frames %0d checks %0d failures %0d", run_seed, frames, checks,
             failures);
    $finish;
  end

  // a stalled run still reports
  initial begin
    #(1.0e7);
    fail("the run passed its time limit");
    $display("logic bench seed %0d frames %0d checks %0d failures %0d", run_seed, frames, checks,
             failures);
    $finish;
  end

endmodule
