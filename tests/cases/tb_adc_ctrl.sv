`timescale 1ns / 1ps

module tb_adc_ctrl;

  localparam int DIRECTED = 5;

  `include "frame_checks.svh"

  logic swap = 1'b0;

  adc_ctrl dut (.*);

  // frame timing, H0 begins at a rising edge
  always @(posedge clk) begin
    if (rst_n) begin
      tail_half = half_index == 11;
      if (tail_half)
        for (int k = 1; k <= 12; k++) tail_digits[k] = frame_digits[k];

      next_half(test_case == "directed");

      if (valid_halves > 0) valid_halves--;
      exp_dvalid = valid_halves > 0;
    end
  end

  always @(negedge clk) begin
    if (rst_n) begin
      if (half_index == 0) exp_first = 1'b0;

      if (valid_halves > 0) valid_halves--;
      if (tail_half) load_result();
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

  // held digits, random while a set samples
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

  task automatic check_outputs;
    checks++;
    if ((^{first, first_swap, dout, dvalid, dext}) === 1'bx)
      unknown_output($sformatf("first=%b first_swap=%b dvalid=%b dout=%b dext=%b", first,
                               first_swap, dvalid, dout, dext));
    else if (!frame_matches())
      frame_mismatch();
  endtask

  always @(clk) begin
    #(CHECK);
    check_outputs();
  end

  task automatic pulse_start;
    start = 1'b1;
    periods(1);
    start = 1'b0;
  endtask

  integer frame;

  initial begin
    rst_n = 1'b0;
    read_arguments();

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

    release_reset();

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
        expect_one_burst();
        expect_decision_to_load();
      end

      "back_to_back": begin
        expected_loads = 8;
        start = 1'b1;
        periods(8 * 6 - 1);
        start = 1'b0;
        periods(20);
        expect_one_burst();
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

      default: unknown_case();
    endcase

    if (expected_loads >= 0) expect_equal("loads", loads, expected_loads);
    else if (loads < 10) expect_equal("loads at least", loads, 10);

    report();
  end

endmodule
