`timescale 1ns / 1ps

// converts a list of inputs, one a frame, with the trim codes loaded through the serial chain
module tb_model;

  localparam real HALF = 333.333;
  localparam real SCLK_HALF = 50.0;

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        start = 1'b0;
  real         vin = 0.0;
  logic        sclk = 1'b0, sdi = 1'b0, scap = 1'b0, supd = 1'b0;
  logic        first, first_swap, dvalid, sdo, swap;
  logic [9:0]  dout;
  logic [12:0] dext;
  logic [5:0]  trim_a, trim_b;

  adc_model dut (.*);

  always #(HALF) clk = !clk;

  string  parameter_file, input_file, code_file;
  integer code_a = 32, code_b = 32, swap_mode = 0, chain_readout = 0;
  real    inputs[$];
  integer frame = 0;
  integer results = 0;
  integer out;
  logic [12:0] shifted;

  task automatic read_parameters(input string path);
    integer file, count;
    string name;
    real value;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "no parameter file %s", path);
    while (!$feof(file)) begin
      count = $fscanf(file, "%s %f\n", name, value);
      if (count != 2) $fatal(1, "unreadable parameter line in %s", path);
      if (name == "vr") dut.vr = value;
      else if (name == "a_beta") dut.a_beta = value;
      else if (name == "ratio_a") dut.ratio_a = value;
      else if (name == "ratio_b") dut.ratio_b = value;
      else if (name == "code_held_a") dut.code_held_a = value;
      else if (name == "code_held_b") dut.code_held_b = value;
      else if (name == "ratio_step_a") dut.ratio_step_a = value;
      else if (name == "ratio_step_b") dut.ratio_step_b = value;
      else if (name == "residual_a_plus") dut.residual_a_plus = value;
      else if (name == "residual_a_zero") dut.residual_a_zero = value;
      else if (name == "residual_a_minus") dut.residual_a_minus = value;
      else if (name == "residual_b_plus") dut.residual_b_plus = value;
      else if (name == "residual_b_zero") dut.residual_b_zero = value;
      else if (name == "residual_b_minus") dut.residual_b_minus = value;
      else if (name == "pixel_loss") dut.pixel_loss = value;
      else if (name == "residual_pixel_plus") dut.residual_pixel_plus = value;
      else if (name == "residual_pixel_zero") dut.residual_pixel_zero = value;
      else if (name == "residual_pixel_minus") dut.residual_pixel_minus = value;
      else if (name == "threshold_high") dut.threshold_high = value;
      else if (name == "threshold_low") dut.threshold_low = value;
      else if (name == "noise_pass") dut.noise_pass = value;
      else if (name == "noise_seed") dut.noise_seed = $rtoi(value);
      else $fatal(1, "unknown parameter %s", name);
    end
    $fclose(file);
  endtask

  task automatic read_inputs(input string path);
    integer file, count;
    real value;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "no input file %s", path);
    while (!$feof(file)) begin
      count = $fscanf(file, "%f\n", value);
      if (count != 1) $fatal(1, "unreadable input line in %s", path);
      inputs.push_back(value);
    end
    $fclose(file);
    if (inputs.size() == 0) $fatal(1, "no inputs in %s", path);
  endtask

  // shift {swap, trim_b, trim_a} in, trim_a[0] first, then update
  task automatic load_chain(input logic [12:0] word);
    integer bit_index;
    for (bit_index = 0; bit_index <= 12; bit_index++) begin
      sdi = word[bit_index];
      #(SCLK_HALF) sclk = 1'b1;
      #(SCLK_HALF) sclk = 1'b0;
    end
    supd = 1'b1;
    #(SCLK_HALF) sclk = 1'b1;
    #(SCLK_HALF) sclk = 1'b0;
    supd = 1'b0;
  endtask

  // capture the extended code into the chain and shift it out, dext[0] first
  task automatic read_chain(output logic [12:0] word);
    integer bit_index;
    scap = 1'b1;
    #(SCLK_HALF) sclk = 1'b1;
    #(SCLK_HALF) sclk = 1'b0;
    scap = 1'b0;
    for (bit_index = 0; bit_index <= 12; bit_index++) begin
      word[bit_index] = sdo;
      #(SCLK_HALF) sclk = 1'b1;
      #(SCLK_HALF) sclk = 1'b0;
    end
  endtask

  initial begin
    if (!$value$plusargs("parameters=%s", parameter_file)) $fatal(1, "no +parameters");
    if (!$value$plusargs("inputs=%s", input_file)) $fatal(1, "no +inputs");
    if (!$value$plusargs("codes=%s", code_file)) $fatal(1, "no +codes");
    void'($value$plusargs("trim_a=%d", code_a));
    void'($value$plusargs("trim_b=%d", code_b));
    void'($value$plusargs("swap=%d", swap_mode));
    void'($value$plusargs("chain=%d", chain_readout));
    read_parameters(parameter_file);
    read_inputs(input_file);
    out = $fopen(code_file, "w");
    if (out == 0) $fatal(1, "cannot write %s", code_file);

    // a falling edge, so that every register takes its reset
    #1 rst_n = 1'b0;
    #(3 * HALF) rst_n = 1'b1;
    load_chain({swap_mode[0], code_b[5:0], code_a[5:0]});
    if (trim_a !== code_a[5:0] || trim_b !== code_b[5:0] || swap !== swap_mode[0])
      $fatal(1, "trim chain holds %0d %0d %0d", trim_a, trim_b, swap);
    vin = inputs[0];
    @(negedge clk) start = 1'b1;
  end

  // each H0 ends on the edge that loads the frame before it, and the next input follows
  always @(negedge first or negedge first_swap) begin
    if (start) begin
      #1 if (frame > 0) begin
        if (chain_readout) begin
          read_chain(shifted);
          if (shifted !== dext) $fatal(1, "chain read %0d where dext is %0d", shifted, dext);
        end
        $fwrite(out, "%0d %0d\n", dout, $signed(dext));
        results++;
        if (results == inputs.size()) begin
          $fclose(out);
          $display("converted %0d frames", results);
          $finish;
        end
      end
      frame++;
      if (frame < inputs.size()) vin = inputs[frame];
    end
  end

endmodule
