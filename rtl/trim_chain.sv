// bit order: sdi enters at bit 12 and bit 0 leaves first at sdo, so a setting goes in with
// trim_a[0] first and swap last, and a captured dext comes out with dext[0] first
module trim_chain (
    input  logic        sclk,
    input  logic        rst_n,
    input  logic        sdi,
    input  logic        scap,
    input  logic        supd,
    input  logic [12:0] dext,
    output logic        sdo,
    output logic [5:0]  trim_a,
    output logic [5:0]  trim_b,
    output logic        swap
);

  // swap, trim_b, trim_a
  localparam logic [12:0] DEFAULT = {1'b0, 6'd32, 6'd32};

  logic [12:0] chain;

  // the shift register resets to the default as well, so an update straight after reset keeps it;
  // the update edge also shifts, the update register takes the value from before that edge
  always_ff @(posedge sclk or negedge rst_n) begin
    if (!rst_n)
      chain <= DEFAULT;
    else if (scap)
      chain <= dext;
    else
      chain <= {sdi, chain[12:1]};
  end

  always_ff @(posedge sclk or negedge rst_n) begin
    if (!rst_n)
      {swap, trim_b, trim_a} <= DEFAULT;
    else if (supd)
      {swap, trim_b, trim_a} <= chain;
  end

  assign sdo = chain[0];

endmodule
