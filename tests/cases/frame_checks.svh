  // the including bench sets DIRECTED, its number of directed frames, before this file

  localparam real HALF = 333.333;
  localparam real HOLD = 20.0;
  localparam real CHECK = 60.0;

  logic        clk = 1'b0;
  logic        rst_n;
  logic        start = 1'b0;
  logic        ha = 1'b0, la = 1'b0, hb = 1'b0, lb = 1'b0;
  logic        first;
  logic        first_swap;
  logic [9:0]  dout;
  logic        dvalid;
  logic [12:0] dext;

  always #(HALF) clk = !clk;

  // reference model of the frame timing
  integer half_index = -1;
  logic   pending = 1'b0;
  logic   tail_half = 1'b0;
  integer frame_digits[1:12];
  integer tail_digits[1:12];
  integer frames_started = 0;

  logic        exp_first = 1'b0;
  logic        exp_first_swap = 1'b0;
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

  logic [255:0] test_case;
  integer digit_seed = 1;
  integer noise_seed = 7;
  integer expected_loads;

  // directed frames with their known results
  integer directed_digits[0:DIRECTED-1][1:12];
  integer directed_dout[0:DIRECTED-1];
  integer directed_dext[0:DIRECTED-1];

  function automatic integer random_digit;
    integer draw;
    draw = $random(digit_seed);
    if (draw < 0) draw = -draw;
    return draw % 3 - 1;
  endfunction

  task automatic next_frame_digits(input logic directed);
    integer k;
    for (k = 1; k <= 12; k++) begin
      if (directed && frames_started < DIRECTED)
        frame_digits[k] = directed_digits[frames_started][k];
      else
        frame_digits[k] = random_digit();
    end
  endtask

  // a pending frame begins its H0, a running one moves to its next half period
  task automatic next_half(input logic directed);
    if (pending) begin
      half_index = 0;
      pending    = 1'b0;
      next_frame_digits(directed);
      frames_started++;
    end else if (half_index >= 0 && half_index < 11) begin
      half_index++;
    end else begin
      half_index = -1;
    end
  endtask

  // result of the tail digits
  task automatic load_result;
    integer raw, ext, k;
    raw = 0;
    ext = 0;
    for (k = 1; k <= 11; k++) raw += tail_digits[k] * (2 ** (11 - k));
    for (k = 1; k <= 12; k++) ext += tail_digits[k] * (2 ** (12 - k));
    exp_dout = 10'((raw + 2048) / 4);
    exp_dext = 13'(ext);
    valid_halves = 12;
    loads++;
    load_time = $realtime;
  endtask

  // reset clears the model as well
  always @(negedge rst_n) begin
    half_index     = -1;
    pending        = 1'b0;
    tail_half      = 1'b0;
    exp_first      = 1'b0;
    exp_first_swap = 1'b0;
    exp_dvalid     = 1'b0;
    exp_dout       = '0;
    exp_dext       = '0;
    valid_halves   = 0;
  end

  // held digits as the capacitor sets present them, random while a set samples
  function automatic logic [1:0] encode(integer digit);
    return digit > 0 ? 2'b11 : digit == 0 ? 2'b01 : 2'b00;
  endfunction

  // output checks
  task automatic unknown_output(input string values);
    unknowns++;
    failures++;
    $display("FAIL %0t unknown output %0s", $realtime, values);
  endtask

  function automatic logic frame_matches;
    return first === exp_first && first_swap === exp_first_swap && dvalid === exp_dvalid
           && dout === exp_dout && dext === exp_dext;
  endfunction

  task automatic frame_mismatch;
    failures++;
    $display("FAIL %0t first %b/%b first_swap %b/%b dvalid %b/%b dout %0d/%0d dext %0d/%0d",
             $realtime, first, exp_first, first_swap, exp_first_swap, dvalid, exp_dvalid, dout,
             exp_dout, $signed(dext), $signed(exp_dext));
  endtask

  always @(posedge dvalid) dvalid_rises++;
  always @(negedge dvalid) dvalid_falls++;

  // stimulus helpers, start moves in the middle of the high half
  task automatic periods(integer count);
    repeat (count) @(posedge clk);
    #(HALF / 2);
  endtask

  task automatic expect_equal(input logic [255:0] what, integer got, integer want);
    checks++;
    if (got != want) begin
      failures++;
      $display("FAIL %0s %0d, expected %0d", what, got, want);
    end
  endtask

  task automatic expect_one_burst;
    expect_equal("dvalid rises", dvalid_rises, 1);
    expect_equal("dvalid falls", dvalid_falls, 1);
  endtask

  task automatic expect_decision_to_load;
    expect_equal("half periods from decision to load",
                 $rtoi((load_time - decision_time) / HALF + 0.5), 14);
  endtask

  // case and seed from the plusargs
  task automatic read_arguments;
    if (!$value$plusargs("case=%s", test_case)) test_case = "directed";
    void'($value$plusargs("seed=%d", digit_seed));
    noise_seed = digit_seed + 7;
  endtask

  task automatic release_reset;
    #(HALF * 1.5) rst_n = 1'b1;
    dvalid_rises = 0;
    dvalid_falls = 0;
    periods(2);
  endtask

  task automatic unknown_case;
    expected_loads = 0;
    failures++;
    $display("FAIL unknown case %0s", test_case);
  endtask

  task automatic report;
    $display("case %0s checks %0d failures %0d unknown outputs %0d loads %0d",
             test_case, checks, failures, unknowns, loads);
    if (failures == 0) $display("PASS");
    else $display("FAIL");
    $finish;
  endtask
