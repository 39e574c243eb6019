// d_cosim takes one input and one output vector, most significant bit first
module adc_cosim (
    input  logic [7:0]  din,
    output logic [25:0] dout_vec
);

  logic        first;
  logic        first_swap;
  logic [9:0]  dout;
  logic        dvalid;
  logic [12:0] dext;

  adc_ctrl control (
      .clk       (din[6]),
      .rst_n     (din[5]),
      .start     (din[4]),
      .swap      (din[7]),
      .ha        (din[3]),
      .la        (din[2]),
      .hb        (din[1]),
      .lb        (din[0]),
      .first     (first),
      .first_swap(first_swap),
      .dout      (dout),
      .dvalid    (dvalid),
      .dext      (dext)
  );

  assign dout_vec = {first, first_swap, dout, dvalid, dext};

endmodule
