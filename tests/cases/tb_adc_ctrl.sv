`timescale 1ns / 1ps

module tb_adc_ctrl;

  localparam real HALF = 333.333;
  localparam real HOLD = 20.0;
  localparam real CHECK = 60.0;

  logic        clk = 1'b0;
  logic        rst_n;
  logic        start = 1'b0;
  logic        swap = 1'b0;
  logic        ha = 1'b0, la = 1'b0, hb = 1'b0, lb = 1'b0;
  logic        first;
  logic [9:0]  dout;
  logic        dvalid;
  logic [12:0] dext;

  adc_ctrl dut (.*);

  always #(HALF) clk = !clk;

  // reference model of the frame timing
  integer half_index = -1;
  logic   tail_half = 1'b0;
  logic   pending = 1'b0;
  integer frame_digits[1:12];
  integer tail_digits[1:12];
  integer frames_started = 0;

  logic        exp_first = 1'b0;
  logic        exp_dvalid = 1'b0;
  logic [9:0]  exp_dout = '0;
  logic [12:0] exp_dext = '0;
  integer      valid_halves = 0;
  integer      loads = 0;
  realtime     decision_time = 0;
  realtime     load_time = 0;

  integer checks = 0;
  integer failures = 0;
  integer unknowns = 0;
  integer dvalid_rises = 0;
  integer dvalid_falls = 0;

  logic [127:0] test_case;
  integer digit_seed = 1;
  integer noise_seed = 7;

  // directed frames with their known results
  localparam int DIRECTED = 5;
  integer directed_digits[0:DIRECTED-1][1:12];
  integer directed_dout[0:DIRECTED-1];
  integer directed_dext[0:DIRECTED-1];

  function automatic integer random_digit;
    integer draw;
    draw = $random(digit_seed);
    if (draw < 0) draw = -draw;
    return draw % 3 - 1;
  endfunction

  task automatic next_frame_digits;
    integer k;
    for (k = 1; k <= 12; k++) begin
      if (test_case == "directed" && frames_started < DIRECTED)
        frame_digits[k] = directed_digits[frames_started][k];
      else
        frame_digits[k] = random_digit();
    end
  endtask

  task automatic expected_result(output logic [9:0] code, output logic [12:0] extended);
    integer raw, ext, k;
    raw = 0;
    ext = 0;
    for (k = 1; k <= 11; k++) raw += tail_digits[k] * (2 ** (11 - k));
    for (k = 1; k <= 12; k++) ext += tail_digits[k] * (2 ** (12 - k));
    code = 10'((raw + 2048) / 4);
    extended = 13'(ext);
  endtask

  // reset clears the model as well
  always @(negedge rst_n) begin
    half_index   = -1;
    tail_half    = 1'b0;
    pending      = 1'b0;
    exp_first    = 1'b0;
    exp_dvalid   = 1'b0;
    exp_dout     = '0;
    exp_dext     = '0;
    valid_halves = 0;
  end

  always @(posedge clk) begin
    if (rst_n) begin
      tail_half = half_index == 11;
      if (tail_half)
        for (int k = 1; k <= 12; k++) tail_digits[k] = frame_digits[k];

      if (pending) begin
        half_index = 0;
        pending    = 1'b0;
        next_frame_digits();
        frames_started++;
      end else if (half_index >= 0 && half_index < 11) begin
        half_index++;
      end else begin
        half_index = -1;
      end

      if (valid_halves > 0) valid_halves--;
      exp_dvalid = valid_halves > 0;
    end
  end

  always @(negedge clk) begin
    if (rst_n) begin
      if (half_index == 0) exp_first = 1'b0;

      if (valid_halves > 0) valid_halves--;
      if (tail_half) begin
        expected_result(exp_dout, exp_dext);
        valid_halves = 12;
        loads++;
        load_time = $realtime;
      end
      tail_half  = 1'b0;
      exp_dvalid = valid_halves > 0;

      if ((half_index == -1 || half_index == 10) && start) begin
        pending       = 1'b1;
        exp_first     = 1'b1;
        decision_time = $realtime;
      end

      if (half_index >= 0) half_index++;
    end
  end

  // held digits as the capacitor sets present them, random while a set samples
  function automatic logic [1:0] encode(integer digit);
    return digit > 0 ? 2'b11 : digit == 0 ? 2'b01 : 2'b00;
  endfunction

  always @(clk) begin
    #(HOLD);
    if (half_index >= 1 && half_index % 2 == 1)
      {ha, la} = encode(frame_digits[half_index]);
    else
      {ha, la} = 2'($random(noise_seed));

    if (tail_half)
      {hb, lb} = encode(tail_digits[12]);
    else if (half_index >= 2 && half_index % 2 == 0)
      {hb, lb} = encode(frame_digits[half_index]);
    else
      {hb, lb} = 2'($random(noise_seed));
  end

  // output checks
  task automatic check_outputs;
    checks++;
    if ((^{first, dout, dvalid, dext}) === 1'bx) begin
      unknowns++;
      failures++;
      $display("FAIL %0t unknown output first=%b dvalid=%b dout=%b dext=%b",
               $realtime, first, dvalid, dout, dext);
    end else if (first !== exp_first || dvalid !== exp_dvalid
                 || dout !== exp_dout || dext !== exp_dext) begin
      failures++;
      $display("FAIL %0t first %b/%b dvalid %b/%b dout %0d/%0d dext %0d/%0d", $realtime,
               first, exp_first, dvalid, exp_dvalid, dout, exp_dout,
               $signed(dext), $signed(exp_dext));
    end
  endtask

  always @(clk) begin
    #(CHECK);
    check_outputs();
  end

  always @(posedge dvalid) dvalid_rises++;
  always @(negedge dvalid) dvalid_falls++;

  // stimulus helpers, start moves in the middle of the high half
  task automatic periods(integer count);
    repeat (count) @(posedge clk);
    #(HALF / 2);
  endtask

  task automatic pulse_start;
    start = 1'b1;
    periods(1);
    start = 1'b0;
  endtask

  task automatic expect_equal(input logic [255:0] what, integer got, integer want);
    checks++;
    if (got != want) begin
      failures++;
      $display("FAIL %0s %0d, expected %0d", what, got, want);
    end
  endtask

  integer frame, expected_loads;

  initial begin
    rst_n = 1'b0;
    if (!$value$plusargs("case=%s", test_case)) test_case = "directed";
    void'($value$plusargs("seed=%d", digit_seed));
    noise_seed = digit_seed + 7;

    for (int f = 0; f < DIRECTED; f++)
      for (int k = 1; k <= 12; k++) directed_digits[f][k] = 0;
    directed_digits[0][11] = -1;
    directed_dout[0] = 511;
    directed_dext[0] = -2;
    for (int k = 1; k <= 12; k++) directed_digits[1][k] = 1;
    directed_dout[1] = 1023;
    directed_dext[1] = 4095;
    for (int k = 1; k <= 12; k++) directed_digits[2][k] = -1;
    directed_dout[2] = 0;
    directed_dext[2] = -4095;
    directed_digits[3][1] = 1;
    directed_digits[3][12] = -1;
    directed_dout[3] = 768;
    directed_dext[3] = 2047;
    directed_digits[4][1] = -1;
    directed_digits[4][2] = 1;
    directed_digits[4][11] = 1;
    directed_dout[4] = 384;
    directed_dext[4] = -1022;

    #(HALF * 1.5) rst_n = 1'b1;
    dvalid_rises = 0;
    dvalid_falls = 0;
    periods(2);

    case (test_case)
      "directed": begin
        expected_loads = DIRECTED;
        for (frame = 0; frame < DIRECTED; frame++) begin
          pulse_start();
          wait (loads == frame + 1);
          #(CHECK + 1.0);
          expect_equal("known dout", dout, directed_dout[frame]);
          expect_equal("known dext", $signed(dext), directed_dext[frame]);
          periods(3);
        end
      end

      "single": begin
        expected_loads = 1;
        pulse_start();
        periods(40);
        expect_equal("dvalid rises", dvalid_rises, 1);
        expect_equal("dvalid falls", dvalid_falls, 1);
        expect_equal("half periods from decision to load",
                     $rtoi((load_time - decision_time) / HALF + 0.5), 14);
      end

      "back_to_back": begin
        expected_loads = 8;
        start = 1'b1;
        periods(8 * 6 - 1);
        start = 1'b0;
        periods(20);
        expect_equal("dvalid rises", dvalid_rises, 1);
        expect_equal("dvalid falls", dvalid_falls, 1);
      end

      "reset": begin
        expected_loads = 9;
        start = 1'b1;
        periods(6 * 6 + 3);
        start = 1'b0;
        #(HALF * 0.4) rst_n = 1'b0;
        #(HALF * 0.7) rst_n = 1'b1;
        periods(4);
        pulse_start();
        periods(20);
        start = 1'b1;
        periods(11);
        start = 1'b0;
        periods(20);
      end

      "random": begin
        expected_loads = -1;
        repeat (400) begin
          start = 1'($random(noise_seed));
          #(HALF * (0.2 + 1.6 * ($random(noise_seed) & 255) / 256.0));
        end
        start = 1'b0;
        periods(20);
      end

      default: begin
        expected_loads = 0;
        failures++;
        $display("FAIL unknown case %0s", test_case);
      end
    endcase

    if (expected_loads >= 0) expect_equal("loads", loads, expected_loads);
    else if (loads < 10) expect_equal("loads at least", loads, 10);

    $display("case %0s checks %0d failures %0d unknown outputs %0d loads %0d",
             test_case, checks, failures, unknowns, loads);
    if (failures == 0) $display("PASS");
    else $display("FAIL");
    $finish;
  end

endmodule
