`timescale 1ns / 1ps

module tb_column_logic;

  localparam int DIRECTED = 10;
  localparam real SHIFT_HALF = 10.0;
  localparam logic [12:0] DEFAULT_SETTING = {1'b0, 6'd32, 6'd32};

  `include "frame_checks.svh"

  logic        sclk = 1'b0, sdi = 1'b0, scap = 1'b0, supd = 1'b0;
  logic        sdo;
  logic [5:0]  trim_a, trim_b;
  logic        swap;

  column_logic dut (.*);

  // frame model state of test mode
  logic   frame_swap = 1'b0;
  logic   pending_swap = 1'b0;
  logic   tail_swap = 1'b0;
  logic   directed_swap[0:DIRECTED-1];
  integer swapped_loads = 0;

  // reference model of the trim chain, {swap, trim_b, trim_a}
  logic [12:0] exp_chain = DEFAULT_SETTING;
  logic [12:0] exp_setting = DEFAULT_SETTING;

  always @(negedge rst_n) begin
    exp_chain   = DEFAULT_SETTING;
    exp_setting = DEFAULT_SETTING;
  end

  // every edge ends one half period and begins the next; a frame is decided at a falling edge
  // with swap low or a rising edge with swap high, when the half period that begins there is H11
  // of the running frame or later, and its H0 begins at the next edge
  always @(clk) begin
    if (rst_n && clk !== 1'bx) begin
      if (valid_halves > 0) valid_halves--;
      if (tail_half) begin
        load_result();
        if (tail_swap) swapped_loads++;
      end
      exp_dvalid = valid_halves > 0;

      tail_half = half_index == 11;
      if (tail_half) begin
        for (int k = 1; k <= 12; k++) tail_digits[k] = frame_digits[k];
        tail_swap = frame_swap;
      end

      if (pending) frame_swap = pending_swap;
      next_half(test_case == "directed" || test_case == "trim_capture");

      if (half_index == 1) begin
        exp_first      = 1'b0;
        exp_first_swap = 1'b0;
      end

      if (start && exp_setting[12] == clk && (half_index == -1 || half_index == 11)) begin
        pending       = 1'b1;
        pending_swap  = clk;
        decision_time = $realtime;
        if (clk) exp_first_swap = 1'b1;
        else exp_first = 1'b1;
      end
    end
  end

  // set A amplifies in the odd half periods of a normal frame and in the even ones of a swapped
  // frame, the tail half period included
  always @(clk) begin : present
    logic   a_held, b_held;
    integer a_digit, b_digit;
    #(HOLD);
    a_held = 1'b0;
    b_held = 1'b0;
    a_digit = 0;
    b_digit = 0;
    if (half_index >= 1) begin
      if ((half_index % 2 == 1) != frame_swap) begin
        a_held  = 1'b1;
        a_digit = frame_digits[half_index];
      end else begin
        b_held  = 1'b1;
        b_digit = frame_digits[half_index];
      end
    end
    if (tail_half) begin
      if (tail_swap) begin
        a_held  = 1'b1;
        a_digit = tail_digits[12];
      end else begin
        b_held  = 1'b1;
        b_digit = tail_digits[12];
      end
    end
    {ha, la} = a_held ? encode(a_digit) : 2'($random(noise_seed));
    {hb, lb} = b_held ? encode(b_digit) : 2'($random(noise_seed));
  end

  // output checks, the trim chain after the frame outputs
  task automatic check_outputs;
    checks++;
    if ((^{first, first_swap, dout, dvalid, dext, sdo, trim_a, trim_b, swap}) === 1'bx) begin
      unknown_output($sformatf({"first=%b first_swap=%b dvalid=%b dout=%b dext=%b sdo=%b ",
                                "trim_a=%b trim_b=%b swap=%b"}, first, first_swap, dvalid, dout,
                               dext, sdo, trim_a, trim_b, swap));
    end else if (!frame_matches()) begin
      frame_mismatch();
    end else if (sdo !== exp_chain[0] || {swap, trim_b, trim_a} !== exp_setting) begin
      failures++;
      $display("FAIL %0t sdo %b/%b swap %b/%b trim_b %0d/%0d trim_a %0d/%0d", $realtime,
               sdo, exp_chain[0], swap, exp_setting[12], trim_b, exp_setting[11:6],
               trim_a, exp_setting[5:0]);
    end
  endtask

  always @(clk) begin
    #(CHECK);
    check_outputs();
  end

  // serial port: data moves at the falling sclk edge, the model follows the rising one
  always @(posedge sclk) begin
    if (rst_n) begin
      if (supd) exp_setting = exp_chain;
      if (scap) exp_chain = exp_dext;
      else exp_chain = {sdi, exp_chain[12:1]};
    end
  end

  task automatic sclk_cycle(input logic data, input logic capture, input logic update);
    sdi  = data;
    scap = capture;
    supd = update;
    #(SHIFT_HALF) sclk = 1'b1;
    #(SHIFT_HALF) sclk = 1'b0;
    scap = 1'b0;
    supd = 1'b0;
  endtask

  // shifts count bits, bits[0] first, and returns what sdo showed before each edge
  task automatic shift(input logic [63:0] bits, input integer count, output logic [63:0] seen);
    seen = '0;
    for (int k = 0; k < count; k++) begin
      seen[k] = sdo;
      sclk_cycle(bits[k], 1'b0, 1'b0);
    end
  endtask

  // the update edge lands 305 ns after a clock edge, clear of the edges that sample swap
  task automatic write_setting(input logic [12:0] setting);
    logic [63:0] seen;
    @(clk);
    #(35.0);
    shift(64'(setting), 13, seen);
    sclk_cycle(1'b0, 1'b0, 1'b1);
  endtask

  task automatic write_swap(input logic value);
    write_setting({value, exp_setting[11:0]});
  endtask

  task automatic pulse_start;
    periods(1);
    start = 1'b1;
    periods(1);
    start = 1'b0;
  endtask

  task automatic expect_at_least(input logic [255:0] what, integer got, integer least);
    checks++;
    if (got < least) begin
      failures++;
      $display("FAIL %0s %0d, expected at least %0d", what, got, least);
    end
  endtask

  task automatic expect_setting(integer want_a, integer want_b, integer want_swap);
    expect_equal("trim_a", trim_a, want_a);
    expect_equal("trim_b", trim_b, want_b);
    expect_equal("swap", swap, want_swap);
  endtask

  // digits d1 to d12 as a string of +, 0 and -
  task automatic directed_frame(integer index, logic swapped, input logic [95:0] digits,
                                integer code, integer extended);
    for (int k = 1; k <= 12; k++) begin
      case (digits[8 * (12 - k) +: 8])
        "+": directed_digits[index][k] = 1;
        "-": directed_digits[index][k] = -1;
        default: directed_digits[index][k] = 0;
      endcase
    end
    directed_swap[index] = swapped;
    directed_dout[index] = code;
    directed_dext[index] = extended;
  endtask

  integer frame, steps;
  logic [63:0] pattern, seen;

  initial begin
    rst_n = 1'b0;
    read_arguments();

    directed_frame(0, 1'b0, "0000000000-0", 511, -2);
    directed_frame(1, 1'b1, "+-0000000000", 640, 1024);
    directed_frame(2, 1'b1, "0000000000+-", 512, 1);
    directed_frame(3, 1'b0, "+-0000000000", 640, 1024);
    directed_frame(4, 1'b1, "++++++++++++", 1023, 4095);
    directed_frame(5, 1'b1, "------------", 0, -4095);
    directed_frame(6, 1'b0, "-+00000000+0", 384, -1022);
    directed_frame(7, 1'b1, "-+00000000+0", 384, -1022);
    directed_frame(8, 1'b1, "+0000000000-", 768, 2047);
    directed_frame(9, 1'b0, "0+-000000-0+", 575, 509);

    release_reset();

    case (test_case)
      "directed": begin
        expected_loads = DIRECTED;
        for (frame = 0; frame < DIRECTED; frame++) begin
          if (directed_swap[frame] != swap) write_swap(directed_swap[frame]);
          pulse_start();
          wait (loads == frame + 1);
          #(CHECK + 1.0);
          expect_equal("known dout", dout, directed_dout[frame]);
          expect_equal("known dext", $signed(dext), directed_dext[frame]);
          expect_decision_to_load();
          periods(3);
        end
        expect_equal("swapped loads", swapped_loads, 6);
      end

      "single", "swap_single": begin
        expected_loads = 1;
        if (test_case == "swap_single") write_swap(1'b1);
        pulse_start();
        periods(40);
        expect_one_burst();
        expect_decision_to_load();
        expect_equal("swapped loads", swapped_loads, test_case == "swap_single");
      end

      "back_to_back", "swap_back_to_back": begin
        expected_loads = 8;
        if (test_case == "swap_back_to_back") write_swap(1'b1);
        periods(1);
        start = 1'b1;
        periods(8 * 6 - 1);
        start = 1'b0;
        periods(20);
        expect_one_burst();
        expect_equal("swapped loads", swapped_loads, test_case == "swap_back_to_back" ? 8 : 0);
      end

      // swap moves at random half periods while start stays high, often inside a frame
      "mixed_back_to_back": begin
        expected_loads = -1;
        periods(1);
        start = 1'b1;
        repeat (16) begin
          repeat (4 + ($random(noise_seed) & 15)) @(clk);
          write_swap(!exp_setting[12]);
        end
        periods(12);
        start = 1'b0;
        periods(20);
        expect_at_least("normal loads", loads - swapped_loads, 4);
        expect_at_least("swapped loads", swapped_loads, 4);
        expect_at_least("dvalid rises", dvalid_rises, 4);
      end

      // swap moves in the half period between each decision and its H0
      "swap_at_decision": begin
        expected_loads = 8;
        periods(1);
        start = 1'b1;
        repeat (8) begin
          @(posedge exp_first or posedge exp_first_swap);
          #(35.0);
          shift(64'({!exp_setting[12], exp_setting[11:0]}), 13, seen);
          sclk_cycle(1'b0, 1'b0, 1'b1);
        end
        start = 1'b0;
        periods(20);
        expect_equal("swapped loads", swapped_loads, 4);
        expect_equal("dvalid rises", dvalid_rises, 8);
      end

      "reset": begin
        expected_loads = 9;
        write_setting({1'b1, 6'd19, 6'd45});
        periods(1);
        start = 1'b1;
        periods(6 * 6 + 3);
        start = 1'b0;
        shift(64'b1011011, 7, seen);
        rst_n = 1'b0;
        #(HALF * 0.7) rst_n = 1'b1;
        #(CHECK);
        expect_setting(32, 32, 0);
        expect_equal("sdo", sdo, 0);
        periods(4);
        pulse_start();
        periods(20);
        write_swap(1'b1);
        periods(1);
        start = 1'b1;
        periods(11);
        start = 1'b0;
        periods(20);
        expect_equal("swapped loads", swapped_loads, 8);
      end

      "random", "swap_random": begin
        expected_loads = -1;
        repeat (400) begin
          if (test_case == "swap_random" && ($random(noise_seed) & 7) == 0) begin
            write_swap(1'($random(noise_seed)));
          end else begin
            start = 1'($random(noise_seed));
            #(HALF * (0.2 + 1.6 * ($random(noise_seed) & 255) / 256.0));
          end
        end
        start = 1'b0;
        periods(20);
        if (test_case == "swap_random") begin
          expect_at_least("normal loads", loads - swapped_loads, 4);
          expect_at_least("swapped loads", swapped_loads, 4);
        end
      end

      // a known setting in, the reset setting out, while frames run back to back
      "trim_shift": begin
        expected_loads = 4;
        periods(1);
        start = 1'b1;
        periods(3);
        shift(64'b1010011101101, 13, seen);
        expect_equal("reset setting out", seen[12:0], 13'b0100000100000);
        periods(4);
        expect_setting(32, 32, 0);
        sclk_cycle(1'b0, 1'b0, 1'b1);
        #(1.0);
        expect_setting(45, 19, 1);
        shift(64'b0, 12, seen);
        expect_equal("setting out", seen[11:0], 12'b101001110110);
        periods(12);
        start = 1'b0;
        periods(20);
        expect_at_least("swapped loads", swapped_loads, 1);
      end

      // the last codes of a normal and a swapped frame shifted out
      "trim_capture": begin
        expected_loads = 2;
        pulse_start();
        wait (loads == 1);
        periods(2);
        sclk_cycle(1'b0, 1'b1, 1'b0);
        shift(64'b0, 13, seen);
        expect_equal("captured dext", $signed(seen[12:0]), -2);
        expect_equal("first bit out", seen[0], 0);
        expect_setting(32, 32, 0);
        write_swap(1'b1);
        pulse_start();
        wait (loads == 2);
        periods(2);
        sclk_cycle(1'b1, 1'b1, 1'b0);
        shift(64'b0, 13, seen);
        expect_equal("captured dext", $signed(seen[12:0]), 1024);
        expect_equal("swapped loads", swapped_loads, 1);
      end

      // shifting without supd leaves the outputs alone, the update takes the last 13 bits
      "trim_hold": begin
        expected_loads = 4;
        write_setting({1'b1, 6'd7, 6'd58});
        periods(1);
        start = 1'b1;
        pattern = {$random(noise_seed), $random(noise_seed)};
        for (steps = 0; steps < 4; steps++) begin
          shift(pattern >> (10 * steps), 10, seen);
          periods(2);
          expect_setting(58, 7, 1);
        end
        sclk_cycle(1'b0, 1'b0, 1'b1);
        #(1.0);
        expect_equal("updated setting", {swap, trim_b, trim_a}, pattern[39:27]);
        periods(12);
        start = 1'b0;
        periods(20);
        expect_at_least("swapped loads", swapped_loads, 2);
      end

      default: unknown_case();
    endcase

    if (expected_loads >= 0) expect_equal("loads", loads, expected_loads);
    else expect_at_least("loads", loads, 10);

    report();
  end

endmodule
