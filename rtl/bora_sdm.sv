// BORA fractional-N modulator: MASH 1-1-1 with LSB dither
module bora_sdm #(
  parameter logic [15:0] SEED = 16'hACE1
) (
  input  logic        clk_fb,
  input  logic        rst_n,
  input  logic [4:0]  ndiv,       // 14..18, static while running
  input  logic [15:0] frac,       // static while running
  input  logic        dither_en,
  output logic [3:0]  p,
  output logic        ext
);

  // reset: asynchronous assert, release synchronised to FB
  logic rs1, rst_s;
  always_ff @(posedge clk_fb or negedge rst_n)
    if (!rst_n) {rst_s, rs1} <= 2'b00;
    else        {rst_s, rs1} <= {rs1, 1'b1};

  // three accumulators, each adding the one before's sum of the last rise; the carries are
  // registered and aligned so that N(k) is the unregistered chain's three rises later (ndiv at
  // the first three)
  logic [15:0] s1_q, s2_q, s3_q, s1_n, s2_n, s3_n;
  logic        c1, c2, c3;
  logic [2:0]  c1_q, c2_q, c3_q;  // [i]: the carry i + 1 rises earlier
  logic [15:0] lfsr;              // x^16 + x^14 + x^13 + x^11 + 1
  logic        d;                 // on average half an LSB on FRAC
  assign d = dither_en & lfsr[0];
  assign {c1, s1_n} = {1'b0, s1_q} + {1'b0, frac} + {16'd0, d};
  assign {c2, s2_n} = {1'b0, s2_q} + {1'b0, s1_q};
  assign {c3, s3_n} = {1'b0, s3_q} + {1'b0, s2_q};

  always_ff @(posedge clk_fb or negedge rst_s)
    if (!rst_s) begin
      s1_q <= '0;
      s2_q <= '0;
      s3_q <= '0;
      c1_q <= '0;
      c2_q <= '0;
      c3_q <= '0;
      lfsr <= SEED;
    end else begin
      s1_q <= s1_n;
      s2_q <= s2_n;
      s3_q <= s3_n;
      c1_q <= {c1_q[1:0], c1};
      c2_q <= {c2_q[1:0], c2};
      c3_q <= {c3_q[1:0], c3};
      lfsr <= {lfsr[0] ^ lfsr[2] ^ lfsr[3] ^ lfsr[5], lfsr[15:1]};
    end

  // N = ndiv + c1 + (1 - z^-1) c2 + (1 - z^-1)^2 c3, aligned; y in -3..+4; ndiv alone in reset
  logic [4:0] n;
  assign n = !rst_s ? ndiv
             : ndiv + 5'(c1_q[2]) + 5'(c2_q[1]) - 5'(c2_q[2])
               + 5'(c3_q[0]) - {3'd0, c3_q[1], 1'b0} + 5'(c3_q[2]);

  // P and EXT from flip-flops, no reset (ndiv's decode from the first FB rise in reset):
  // N < 16 is 8 + P with EXT, else 16 + P
  always_ff @(posedge clk_fb) begin
    ext <= !n[4];
    p   <= n[4] ? n[3:0] : {1'b0, n[2:0]};
  end

endmodule
