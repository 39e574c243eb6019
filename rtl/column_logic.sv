module column_logic (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        ha,
    input  logic        la,
    input  logic        hb,
    input  logic        lb,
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

  // sclk is asynchronous to clk: dext is captured between loads, and swap is updated while
  // start is low, because the frame decision samples it at a clk edge
  adc_ctrl control (
      .clk       (clk),
      .rst_n     (rst_n),
      .start     (start),
      .swap      (swap),
      .ha        (ha),
      .la        (la),
      .hb        (hb),
      .lb        (lb),
      .first     (first),
      .first_swap(first_swap),
      .dout      (dout),
      .dvalid    (dvalid),
      .dext      (dext)
  );

  trim_chain serial (
      .sclk  (sclk),
      .rst_n (rst_n),
      .sdi   (sdi),
      .scap  (scap),
      .supd  (supd),
      .dext  (dext),
      .sdo   (sdo),
      .trim_a(trim_a),
      .trim_b(trim_b),
      .swap  (swap)
  );

endmodule
