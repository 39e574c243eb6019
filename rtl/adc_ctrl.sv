module adc_ctrl (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        swap,
    input  logic        ha,
    input  logic        la,
    input  logic        hb,
    input  logic        lb,
    output logic        first,
    output logic        first_swap,
    output logic [9:0]  dout,
    output logic        dvalid,
    output logic [12:0] dext
);

  // frame sequencer, one count per clock period
  logic       busy;
  logic [2:0] period;
  logic       mode;
  logic       tail;

  // held digits as separate plus and minus bits, d = plus - minus
  logic [5:0] plus_a, minus_a;
  logic [5:0] plus_b, minus_b;
  logic [2:0] slot_b;

  logic        plus_12, minus_12;
  logic [5:0]  plus_lead, minus_lead;
  logic [4:0]  plus_trail, minus_trail;
  logic [11:0] plus_ext, minus_ext;
  logic [9:0]  code;
  logic [1:0]  unused_fraction;
  logic [12:0] ext_code;

  // normal frames load at falling edges, swapped frames at rising edges
  logic        load_rise;
  logic [9:0]  dout_fall, dout_rise;
  logic [12:0] dext_fall, dext_rise;
  logic        dvalid_fall, dvalid_rise;
  logic [2:0]  count_fall, count_rise;
  logic        owner_fall, owner_rise;

  // a normal frame is decided at a falling edge with swap low, a swapped one at a rising edge
  // with swap high; each decision flop checks the other, so at most one frame is pending and
  // swap matters only at a frame's decision. The analog part latches both levels, so they
  // leave straight from these flops.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n)
      first <= 1'b0;
    else
      first <= start && !swap && !first_swap && (!busy || period == 3'd5);
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      first_swap <= 1'b0;
    else
      first_swap <= start && swap && !first_swap && !first
                    && (!busy || period == 3'd5 || (mode && period == 3'd4));
  end

  // a normal frame counts from the rising edge that begins H0, a swapped one from the rising
  // edge that ends it
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      busy    <= 1'b0;
      period  <= 3'd0;
      mode    <= 1'b0;
      tail    <= 1'b0;
      plus_a  <= '0;
      minus_a <= '0;
    end else begin
      tail <= busy && period == 3'd5 && !mode;

      if (first || first_swap) begin
        busy   <= 1'b1;
        period <= 3'd0;
        mode   <= first_swap;
      end else if (busy) begin
        if (period == 3'd5)
          busy <= 1'b0;
        else
          period <= period + 3'd1;
      end

      // set A: d1, d3 ... d11 normal, d2, d4 ... d10 swapped
      if (busy) begin
        plus_a[period]  <= ha;
        minus_a[period] <= !ha && !la;
      end
    end
  end

  // set B: d2, d4 ... d10 normal, d1, d3 ... d11 swapped
  assign slot_b = mode ? period : period - 3'd1;

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      plus_b  <= '0;
      minus_b <= '0;
    end else if (busy && (mode || period != 3'd0)) begin
      plus_b[slot_b]  <= hb;
      minus_b[slot_b] <= !hb && !lb;
    end
  end

  // d12 is taken straight from the set that samples in H11, at the load edge, which is also
  // its capture edge
  assign plus_12  = mode ? ha : hb;
  assign minus_12 = mode ? !ha && !la : !hb && !lb;

  // the set that gives d1 leads
  assign plus_lead   = mode ? plus_b : plus_a;
  assign minus_lead  = mode ? minus_b : minus_a;
  assign plus_trail  = mode ? plus_a[4:0] : plus_b[4:0];
  assign minus_trail = mode ? minus_a[4:0] : minus_b[4:0];

  assign plus_ext  = {plus_lead[0], plus_trail[0], plus_lead[1], plus_trail[1],
                      plus_lead[2], plus_trail[2], plus_lead[3], plus_trail[3],
                      plus_lead[4], plus_trail[4], plus_lead[5], plus_12};
  assign minus_ext = {minus_lead[0], minus_trail[0], minus_lead[1], minus_trail[1],
                      minus_lead[2], minus_trail[2], minus_lead[3], minus_trail[3],
                      minus_lead[4], minus_trail[4], minus_lead[5], minus_12};

  // D + 2048 from d1 to d11, and the extended code with d12
  assign {code, unused_fraction} = {1'b0, plus_ext[11:1]} - {1'b0, minus_ext[11:1]} + 12'd2048;
  assign ext_code = {1'b0, plus_ext} - {1'b0, minus_ext};

  // result, loaded one half period after H11
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      dout_fall   <= '0;
      dext_fall   <= '0;
      dvalid_fall <= 1'b0;
      count_fall  <= 3'd0;
      owner_fall  <= 1'b1;
    end else if (tail) begin
      dout_fall   <= code;
      dext_fall   <= ext_code;
      dvalid_fall <= 1'b1;
      count_fall  <= 3'd5;
      owner_fall  <= !owner_rise;
    end else if (count_fall != 3'd0) begin
      count_fall <= count_fall - 3'd1;
    end else begin
      dvalid_fall <= 1'b0;
    end
  end

  assign load_rise = busy && period == 3'd5 && mode;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      dout_rise   <= '0;
      dext_rise   <= '0;
      dvalid_rise <= 1'b0;
      count_rise  <= 3'd0;
      owner_rise  <= 1'b0;
    end else if (load_rise) begin
      dout_rise   <= code;
      dext_rise   <= ext_code;
      dvalid_rise <= 1'b1;
      count_rise  <= 3'd5;
      owner_rise  <= owner_fall;
    end else if (count_rise != 3'd0) begin
      count_rise <= count_rise - 3'd1;
    end else begin
      dvalid_rise <= 1'b0;
    end
  end

  // the last load owns the outputs: a rising load makes the owner flags equal, a falling load
  // makes them differ, so no flop is written from both edges; the two dvalid pulses are at
  // least one half period apart
  assign dout   = owner_rise == owner_fall ? dout_rise : dout_fall;
  assign dext   = owner_rise == owner_fall ? dext_rise : dext_fall;
  assign dvalid = dvalid_fall || dvalid_rise;

endmodule
