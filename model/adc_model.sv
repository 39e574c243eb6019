`timescale 1ns / 1ps

// real-number model of one column around its own logic
module adc_model (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  real         vin,
    input  logic        sclk,
    input  logic        sdi,
    input  logic        scap,
    input  logic        supd,
    output logic        first,
    output logic        first_swap,
    output logic [9:0]  dout,
    output logic        dvalid,
    output logic [12:0] dext,
    output logic        sdo,
    output logic [5:0]  trim_a,
    output logic [5:0]  trim_b,
    output logic        swap
);

  // block parameters, from the corner's block simulations
  real vr = 0.5;             // reference difference
  real a_beta = 1.0e4;       // loop gain A beta of the feedback pass
  real ratio_a = 1.0;        // C1/C2 of set A at its held code, trim share included
  real ratio_b = 1.0;
  real code_held_a = 32.0;   // code at which ratio_a was measured
  real code_held_b = 32.0;
  real ratio_step_a = 0.0;   // change of C1/C2 per trim code
  real ratio_step_b = 0.0;
  real residual_a_plus = 0.0;   // residue error of a pass with d = +1, volts
  real residual_a_zero = 0.0;   // with d = 0, the pass's offset
  real residual_a_minus = 0.0;  // and with d = -1
  real residual_b_plus = 0.0;
  real residual_b_zero = 0.0;
  real residual_b_minus = 0.0;
  // a pass from the pixel, which starts from the ota reset: it lacks pixel_loss of the gain of a
  // pass from a residue, because the summing nodes' coupling to the outputs then holds no charge
  real pixel_loss = 0.0;
  real residual_pixel_plus = 0.0;
  real residual_pixel_zero = 0.0;
  real residual_pixel_minus = 0.0;
  real threshold_high = 0.125;  // comparator trip points, volts
  real threshold_low = -0.125;
  real noise_pass = 0.0;     // rms noise added to every sampled value
  integer noise_seed = 1;

  // capacitor sets: held value, whether it is the pixel, and digit
  real    held_a = 0.0, held_b = 0.0;
  logic   pixel_a = 1'b0, pixel_b = 1'b0;
  integer digit_a = 0, digit_b = 0;
  logic   ha, la, hb, lb;

  // H0 level re-timed for the set that samples in it
  logic   pixel_half = 1'b0;

  column_logic logic_top (
      .clk, .rst_n, .start, .ha, .la, .hb, .lb, .sclk, .sdi, .scap, .supd,
      .first, .first_swap, .dout, .dvalid, .sdo, .trim_a, .trim_b, .swap, .dext
  );

  function automatic real gaussian();
    real u1, u2;
    u1 = ($unsigned($random(noise_seed)) + 1.0) / 4294967297.0;
    u2 = ($unsigned($random(noise_seed)) + 1.0) / 4294967297.0;
    return $sqrt(-2.0 * $ln(u1)) * $cos(6.283185307179586 * u2);
  endfunction

  function automatic integer decide(real value);
    if (value > threshold_high) return 1;
    if (value < threshold_low) return -1;
    return 0;
  endfunction

  // r(k) = [(1 + C1/C2) r(k-1) - d(k) (C1/C2) Vr] / (1 + 1/(A beta)), plus the pass's residual;
  // from the pixel, (1 + C1/C2 - pixel_loss) and the pixel pass's residuals
  function automatic real pass(real previous, logic from_pixel, integer digit, real ratio,
                               real plus, real zero, real minus);
    real residue;
    if (from_pixel) begin
      residue = ((1.0 + ratio - pixel_loss) * previous - digit * ratio * vr) / (1.0 + 1.0 / a_beta);
      plus = residual_pixel_plus;
      zero = residual_pixel_zero;
      minus = residual_pixel_minus;
    end else begin
      residue = ((1.0 + ratio) * previous - digit * ratio * vr) / (1.0 + 1.0 / a_beta);
    end
    if (digit > 0) residue += plus;
    else if (digit < 0) residue += minus;
    else residue += zero;
    return residue;
  endfunction

  function automatic real ratio_at(real ratio, real step, real held_code, logic [5:0] code);
    return ratio + (code - held_code) * step;
  endfunction

  // the sets take turns: set A samples while clk is high and set B while it is low, each
  // holding what the other set's pass (or the pixel, in H0) left at the end of the half period
  function automatic real sample(real previous, logic from_pixel, integer digit, real ratio,
                                 real step, real held_code, logic [5:0] code, real plus,
                                 real zero, real minus);
    real sampled;
    if (pixel_half) sampled = vin;
    else sampled = pass(previous, from_pixel, digit, ratio_at(ratio, step, held_code, code), plus,
                        zero, minus);
    return sampled + noise_pass * gaussian();
  endfunction

  always @(negedge clk or negedge rst_n) begin : sample_a
    if (!rst_n) begin
      held_a = 0.0;
      pixel_a = 1'b0;
      digit_a = 0;
    end else begin
      held_a = sample(held_b, pixel_b, digit_b, ratio_b, ratio_step_b, code_held_b, trim_b,
                      residual_b_plus, residual_b_zero, residual_b_minus);
      pixel_a = pixel_half;
      digit_a = decide(held_a);
    end
  end

  always @(posedge clk or negedge rst_n) begin : sample_b
    if (!rst_n) begin
      held_b = 0.0;
      pixel_b = 1'b0;
      digit_b = 0;
    end else begin
      held_b = sample(held_a, pixel_a, digit_a, ratio_a, ratio_step_a, code_held_a, trim_a,
                      residual_a_plus, residual_a_zero, residual_a_minus);
      pixel_b = pixel_half;
      digit_b = decide(held_b);
    end
  end

  // a half period is H0 when the level of its phase was high at its start, first for the clock's
  // high half and first_swap for its low half
  always @(posedge clk) pixel_half <= first;
  always @(negedge clk) pixel_half <= first_swap;

  // held digits as the capacitor sets drive them, d = h - !(h || l)
  assign ha = digit_a > 0;
  assign la = digit_a >= 0;
  assign hb = digit_b > 0;
  assign lb = digit_b >= 0;

endmodule
