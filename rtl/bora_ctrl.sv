// BORA control logic
//
// Registers (8 bits, address AW bits): CTRL 0 (EN, AR, OVR, DOFF), NDIV 1, BAND 2, ICP 3,
// STATUS 4, ERR 5, STATE 6 ([3] FRACEN), FRACL 7, FRACH 8 (bora_pkg). Fractional mode: FRAC != 0
// at a restart; the modulator bora_sdm then gives P and EXT from SEARCH on, and locked and lol
// read REF at FB's rise in place of LKW. The search counts over FW x W there, and ends on c+1
// between two bands unless c counted the window exactly; a relock runs the whole search.
module bora_ctrl
  import bora_pkg::*;
(
  input  logic       clk_ref,
  input  logic       rst_n,
  input  logic       clk_fb,
  input  logic       reg_en,
  input  logic       reg_we,
  input  logic [AW-1:0] reg_addr,
  input  logic [7:0] reg_wdata,
  output logic [7:0] reg_rdata,
  output logic       en,
  output logic [3:0] trim,
  output logic       pre,
  output logic       cp_en,
  output logic [1:0] icp,
  output logic [3:0] p,
  output logic       ext,
  output logic       fracen,    // fractional mode: the pump's offset
  output logic       ckoen,
  input  logic       lkw,
  output logic       locked,
  output logic       lol
);

  function automatic int imax(input int a, input int b);
    return a > b ? a : b;
  endfunction

  localparam int CW  = $clog2(4 * FW * W);                     // count: FB below 4x REF over FW x W
  localparam int DW  = $clog2(FW * TOL + 2);                   // distance, held up to FW TOL + 1 or more
  localparam int TMW = $clog2(imax(imax(B, FW * W), imax(S0, S)));  // timer, loaded with n - 1
  localparam int GW  = $clog2(L + 1);
  localparam int NW  = $clog2(TW + 1);
  localparam int UW  = $clog2(P + 1);
  localparam int SW  = CW + 2;                                 // c - W plus the sum held

  typedef logic [CW-1:0]        cnt_t;
  typedef logic [DW-1:0]        dst_t;
  typedef logic [TMW-1:0]       tmr_t;
  typedef logic [GW-1:0]        gd_t;
  typedef logic [NW-1:0]        nw_t;
  typedef logic [UW-1:0]        ub_t;
  typedef logic signed [SW-1:0] sum_t;

  function automatic cnt_t g2b(input cnt_t g);
    cnt_t b;
    b[CW-1] = g[CW-1];
    for (int i = CW - 2; i >= 0; i--) b[i] = b[i+1] ^ g[i];
    return b;
  endfunction

  function automatic cnt_t b2g(input cnt_t b);
    return b ^ (b >> 1);
  endfunction

  // |c - w|, held at its top
  function automatic dst_t cdist(input cnt_t c, input cnt_t w);
    logic [CW:0] d;
    d = (c >= w) ? {1'b0, c} - {1'b0, w} : {1'b0, w} - {1'b0, c};
    return (d > (CW + 1)'({DW{1'b1}})) ? {DW{1'b1}} : dst_t'(d);
  endfunction

  // reset: asynchronous assert, synchronised release
  logic rs1, rst_s;
  always_ff @(posedge clk_ref or negedge rst_n)
    if (!rst_n) {rst_s, rs1} <= 2'b00;
    else        {rst_s, rs1} <= {rs1, 1'b1};

  // FB edge counter, Gray code, FB domain
  cnt_t gray;
  always_ff @(posedge clk_fb or negedge rst_s)
    if (!rst_s) gray <= '0;
    else        gray <= b2g(g2b(gray) + 1'b1);

  // REF at FB's rise: low while FB leads REF by under half a REF period (the fractional
  // mode's lock window, the pump's offset keeping FB ahead over the modulator's excursion)
  logic rhi;
  always_ff @(posedge clk_fb or negedge rst_s)
    if (!rst_s) rhi <= 1'b0;
    else        rhi <= clk_ref;

  logic fracen_q;

  // count and lock window sampled on REF's falling edge, two flip-flops; the lock window is
  // LKW in integer mode, REF at FB's last rise in fractional mode. The count's second flip-flop
  // takes REF's rising edge: at every rising edge it holds the falling-edge sample it held
  // there on the falling edge, and the Gray-to-binary chain and the window's judgement get a
  // whole REF period in place of half
  cnt_t gs1, gs2;
  logic lk1, lk2;
  always_ff @(negedge clk_ref or negedge rst_s)
    if (!rst_s) begin
      gs1 <= '0;
      lk1 <= 1'b0;
      lk2 <= 1'b0;
    end else begin
      gs1 <= gray;
      lk1 <= fracen_q ? rhi : lkw;
      lk2 <= lk1;
    end

  always_ff @(posedge clk_ref or negedge rst_s)
    if (!rst_s) gs2 <= '0;
    else        gs2 <= gs1;

  cnt_t fbn;
  assign fbn = g2b(gs2);

  // register port fields
  logic       w_en, w_ar, w_ovr, w_doff, w_lol;
  logic [3:0] w_band, w_err;
  logic [1:0] w_icp;
  assign w_en   = reg_wdata[C_EN];
  assign w_ar   = reg_wdata[C_AR];
  assign w_ovr  = reg_wdata[C_OVR];
  assign w_doff = reg_wdata[C_DOFF];
  assign w_lol  = reg_wdata[T_LOL];
  assign w_band = reg_wdata[7:4];
  assign w_err  = reg_wdata[3:0];
  assign w_icp  = reg_wdata[1:0];

  // registers
  logic [2:0] state_q, state_n;
  tmr_t       tmr_q, tmr_n;
  logic       cnting_q, cnting_n;  // search: counting, not settling
  logic [2:0] sp_q, sp_n;          // search step kind
  logic [3:0] trim_q, trim_n;
  logic [3:0] code_q, code_n;      // search result so far
  logic [3:0] bitm_q, bitm_n;      // binary step's bit; relock: the centre
  dst_t       kd_q, kd_n;          // |c - W| at code_q
  logic       kv_q, kv_n;
  cnt_t       st_q, st_n;          // window start
  logic       lk_q, lk_n;          // lock window seen
  gd_t        gd_q, gd_n;          // good windows in a row
  nw_t        nw_q, nw_n;          // windows since the close
  ub_t        ub_q, ub_n;          // unsettled windows in a row
  logic [1:0] sum_q, sum_n;        // sum of c - W while locked: -1, 0 or 1
  logic       en_r, en_rn, ar_r, ar_rn, ovr_r, ovr_rn;
  logic [3:0] p_q, p_n;
  logic       ext_q, ext_n;
  logic [15:0] frac_q, frac_n;     // FRAC
  logic       doff_r, doff_rn;     // dither off as written
  logic       dith_q, dith_n;      // dither on, taken at the restart
  logic       fracen_n;            // FRAC != 0 at the restart
  logic       run_q;               // modulator out of reset: SEARCH on, fractional mode
  logic       n_max;               // N = N_MAX: FRAC must stay 0
  logic [3:0] bov_q, bov_n;        // band override value
  logic [1:0] icp_q, icp_n;
  logic       lol_q, lol_n, done_q, done_n, locked_q, locked_n, ckoen_q, ckoen_n;
  logic [3:0] err_q, err_n;
  logic       en_q, pre_q, cp_q;

  // the window's count and its judgement; the search's window wc: FW x W in fractional mode
  cnt_t       cnt, wc;
  dst_t       dc;
  logic       lk_a, good, under, up;
  sum_t       sum_a;
  logic [1:0] sum_a2;
  assign n_max  = !ext_q && p_q == 4'(N_MAX - 16);
  assign cnt    = fbn - st_q;
  assign wc     = fracen_q ? cnt_t'(FW * W) : cnt_t'(W);
  assign dc     = cdist(cnt, wc);
  assign under  = cnt <= wc;
  assign up     = (fracen_q && kv_q && !under) ? kd_q != '0 : dc < kd_q;  // K_UP: c + 1
  assign lk_a   = lk_q | lk2;
  assign good   = (cnt == cnt_t'(W)) && !lk_a;
  assign sum_a  = $signed({{(SW - 2){sum_q[1]}}, sum_q}) + $signed({2'b00, cnt}) - sum_t'(W);
  assign sum_a2 = sum_a[1:0];

  // next state
  dst_t       fd, kd_k;
  logic       tdone, wr, fin, fchk, persist, last, kv_k;
  logic [3:0] fcode, code_k;
  logic       go_bias, go_relock, go_close;

  always_comb begin
    state_n  = state_q;
    tmr_n    = tmr_q;
    cnting_n = cnting_q;
    sp_n     = sp_q;
    trim_n   = trim_q;
    code_n   = code_q;
    bitm_n   = bitm_q;
    kd_n     = kd_q;
    kv_n     = kv_q;
    st_n     = st_q;
    lk_n     = lk_q;
    gd_n     = gd_q;
    nw_n     = nw_q;
    ub_n     = ub_q;
    sum_n    = sum_q;
    en_rn    = en_r;
    ar_rn    = ar_r;
    ovr_rn   = ovr_r;
    p_n      = p_q;
    ext_n    = ext_q;
    frac_n   = frac_q;
    doff_rn  = doff_r;
    dith_n   = dith_q;
    fracen_n = fracen_q;
    bov_n    = bov_q;
    icp_n    = icp_q;
    lol_n    = lol_q;
    done_n   = done_q;
    locked_n = locked_q;
    ckoen_n  = ckoen_q;
    err_n    = err_q;

    tdone   = (tmr_q == '0);
    wr      = reg_en & reg_we;
    fin     = 1'b0;
    fchk    = 1'b1;
    fcode   = code_q;
    fd      = kd_q;
    code_k  = code_q;
    kd_k    = kd_q;
    kv_k    = kv_q;
    persist = 1'b0;
    last    = 1'b0;
    go_bias   = 1'b0;
    go_relock = 1'b0;
    go_close  = 1'b0;

    // sticky bits: write 1 to clear
    if (wr && reg_addr == AW'(A_STATUS) && w_lol) lol_n = 1'b0;
    if (wr && reg_addr == AW'(A_ERR)) err_n = err_q & ~w_err;

    // sequencer
    case (state_q)
      3'(Q_OFF): if (en_r) go_bias = 1'b1;

      3'(Q_BIAS):
        if (!tdone) tmr_n = tmr_q - 1'b1;
        else begin
          state_n  = 3'(Q_SEARCH);
          cnting_n = 1'b0;
          tmr_n    = tmr_t'(S0 - 1);
        end

      3'(Q_SEARCH):
        if (!tdone) tmr_n = tmr_q - 1'b1;
        else if (!cnting_q) begin
          cnting_n = 1'b1;
          st_n     = fbn;
          tmr_n    = fracen_q ? tmr_t'(FW * W - 1) : tmr_t'(W - 1);
        end else begin
          cnting_n = 1'b0;
          tmr_n    = tmr_t'(S - 1);
          if (cnt < (wc >> 1)) begin
            err_n[E_RUN] = 1'b1;
            go_bias      = 1'b1;
          end else begin
            case (sp_q)
              3'(K_BIN): begin
                if (under) begin             // at or below target: keep the bit
                  code_k = trim_q;
                  kd_k   = dc;
                  kv_k   = 1'b1;
                end
                code_n = code_k;
                kd_n   = kd_k;
                kv_n   = kv_k;
                if (bitm_q != 4'd1) begin
                  bitm_n = bitm_q >> 1;
                  trim_n = code_k | (bitm_q >> 1);
                end else if (code_k == 4'd15) begin
                  fin   = 1'b1;
                  fcode = code_k;
                  fd    = kd_k;
                end else if (!kv_k) begin
                  sp_n   = 3'(K_ZERO);
                  trim_n = 4'd0;
                end else begin
                  sp_n   = 3'(K_UP);
                  trim_n = code_k + 1'b1;
                end
              end
              3'(K_ZERO): begin              // kv: code 0 at or below target
                kd_n   = dc;
                kv_n   = under;
                sp_n   = 3'(K_UP);
                trim_n = 4'd1;
              end
              3'(K_UP): begin                // c + 1 if nearer W; fractional mode, c at or
                fin = 1'b1;                  // below and c + 1 above: c + 1 unless c exact
                if (up) begin
                  fcode = code_q + 1'b1;
                  fd    = dc;
                end
              end
              3'(K_RL): begin
                if (!kv_q || dc < kd_q) begin
                  code_k = trim_q;
                  kd_k   = dc;
                  kv_k   = 1'b1;
                end
                code_n = code_k;
                kd_n   = kd_k;
                kv_n   = kv_k;
                last   = (trim_q == 4'd15) || (trim_q == bitm_q + 1'b1);
                if (!last) trim_n = trim_q + 1'b1;
                else if (kd_k <= dst_t'(1)) begin
                  fin   = 1'b1;
                  fcode = code_k;
                  fd    = kd_k;
                end else begin                 // none within one count: the whole search
                  sp_n   = 3'(K_BIN);
                  code_n = 4'd0;
                  bitm_n = 4'd8;
                  kv_n   = 1'b0;
                  trim_n = 4'd8;
                end
              end
              default: begin                   // K_OVR
                fin   = 1'b1;
                fchk  = 1'b0;
                fcode = trim_q;
              end
            endcase
            if (fin) begin
              if (fchk && fd > (fracen_q ? dst_t'(FW * TOL) : dst_t'(TOL))) begin
                err_n[E_CAL] = 1'b1;
                go_bias      = 1'b1;
              end else begin
                state_n = 3'(Q_CLOSE);
                trim_n  = fcode;
                done_n  = 1'b1;
              end
            end
          end
        end

      3'(Q_CLOSE): go_close = 1'b1;

      3'(Q_WAIT):
        if (!tdone) begin
          tmr_n = tmr_q - 1'b1;
          lk_n  = lk_a;
        end else begin
          st_n  = fbn;
          tmr_n = tmr_t'(W - 1);
          lk_n  = 1'b0;
          if (good && gd_q == gd_t'(L - 1)) begin
            state_n  = 3'(Q_LOCKED);
            locked_n = 1'b1;
            ckoen_n  = 1'b1;
            sum_n    = '0;
            ub_n     = '0;
          end else begin
            gd_n = good ? gd_q + 1'b1 : '0;
            if (nw_q == nw_t'(TW - 1)) begin   // no lock: a persistent count error
              lol_n         = 1'b1;
              err_n[E_LOCK] = 1'b1;
              nw_n          = '0;
              gd_n          = '0;
              go_relock     = ar_r;
            end else nw_n = nw_q + 1'b1;
          end
        end

      3'(Q_LOCKED):
        if (!tdone) begin
          tmr_n = tmr_q - 1'b1;
          lk_n  = lk_a;
        end else begin
          st_n  = fbn;
          tmr_n = tmr_t'(W - 1);
          lk_n  = 1'b0;
          // nonzero at two window ends, or LKW in the window: a slip won back inside one window
          if ((sum_a != '0 && sum_q != '0) || lk_a) lol_n = 1'b1;
          persist = (sum_a >= sum_t'(2)) || (sum_a <= -sum_t'(2))
                    || (!good && ub_q == ub_t'(P - 1));
          if (persist) begin
            lol_n         = 1'b1;
            err_n[E_LOCK] = 1'b1;
            locked_n      = 1'b0;
            ckoen_n       = 1'b0;             // AR clear too: no CKO in WAIT
            if (ar_r) go_relock = 1'b1;
            else begin
              state_n = 3'(Q_WAIT);
              gd_n    = '0;
              nw_n    = '0;
            end
          end else begin
            sum_n = good ? 2'b00 : sum_a2;
            ub_n  = good ? '0 : ub_q + 1'b1;
          end
        end

      default: state_n = 3'(Q_OFF);
    endcase

    // register writes
    if (wr) begin
      case (reg_addr)
        AW'(A_CTRL): begin
          en_rn   = w_en;
          ar_rn   = w_ar;
          ovr_rn  = w_ovr;
          doff_rn = w_doff;
        end
        AW'(A_NDIV):                           // N + FRAC/2^16 above N_MAX refused
          if (reg_wdata >= 8'(N_MIN) && reg_wdata <= 8'(N_MAX)
              && !(reg_wdata == 8'(N_MAX) && frac_q != '0)) begin
            ext_n = reg_wdata < 8'd16;        // N = 8 + P with EXT, else 16 + P
            p_n   = (reg_wdata < 8'd16) ? 4'(reg_wdata - 8'd8) : 4'(reg_wdata - 8'd16);
            if (en_r) go_bias = 1'b1;
          end else err_n[E_N] = 1'b1;
        AW'(A_FRACL), AW'(A_FRACH):
          if (n_max && reg_wdata != '0) err_n[E_N] = 1'b1;
          else begin
            if (reg_addr == AW'(A_FRACL)) frac_n[7:0]  = reg_wdata;
            else                          frac_n[15:8] = reg_wdata;
            if (en_r) go_bias = 1'b1;
          end
        AW'(A_BAND): bov_n = w_band;
        AW'(A_ICP):  icp_n = w_icp;
        default: ;
      endcase
    end

    if (go_close) begin
      state_n = 3'(Q_WAIT);
      st_n    = fbn;
      tmr_n   = tmr_t'(W - 1);
      lk_n    = 1'b0;
      gd_n    = '0;
      nw_n    = '0;
    end
    if (go_relock) begin
      state_n  = 3'(Q_SEARCH);
      cnting_n = 1'b0;
      tmr_n    = tmr_t'(B - 1);     // VCTRL may start at a rail: the power-up wait
      locked_n = 1'b0;
      ckoen_n  = 1'b0;
      done_n   = 1'b0;
      kv_n     = 1'b0;
      code_n   = 4'd0;
      bitm_n   = trim_q;
      if (ovr_r) begin
        sp_n   = 3'(K_OVR);
        trim_n = bov_q;
      end else if (fracen_q) begin  // fractional mode: the whole search, its choice kept
        sp_n   = 3'(K_BIN);
        bitm_n = 4'd8;
        trim_n = 4'd8;
      end else begin
        sp_n   = 3'(K_RL);
        trim_n = (trim_q == 4'd0) ? 4'd0 : trim_q - 1'b1;
      end
    end
    if (go_bias) begin
      state_n  = 3'(Q_BIAS);
      tmr_n    = tmr_t'(B - 1);
      cnting_n = 1'b0;
      locked_n = 1'b0;
      ckoen_n  = 1'b0;
      done_n   = 1'b0;
      kv_n     = 1'b0;
      code_n   = 4'd0;
      bitm_n   = 4'd8;
      sp_n     = ovr_r ? 3'(K_OVR) : 3'(K_BIN);
      trim_n   = ovr_r ? bov_q : 4'd8;
      fracen_n = frac_n != '0;         // the mode changes only here
      dith_n   = !doff_rn;
    end
    if (wr && reg_addr == AW'(A_CTRL) && !w_en) begin
      state_n  = 3'(Q_OFF);
      locked_n = 1'b0;
      ckoen_n  = 1'b0;
      done_n   = 1'b0;
    end
  end

  always_ff @(posedge clk_ref or negedge rst_s)
    if (!rst_s) begin
      state_q  <= 3'(Q_OFF);
      tmr_q    <= '0;
      cnting_q <= 1'b0;
      sp_q     <= 3'(K_BIN);
      trim_q   <= 4'd8;
      code_q   <= 4'd0;
      bitm_q   <= 4'd8;
      kd_q     <= '0;
      kv_q     <= 1'b0;
      st_q     <= '0;
      lk_q     <= 1'b0;
      gd_q     <= '0;
      nw_q     <= '0;
      ub_q     <= '0;
      sum_q    <= '0;
      en_r     <= 1'b1;
      ar_r     <= 1'b1;
      ovr_r    <= 1'b0;
      p_q      <= 4'(N_RST < 16 ? N_RST - 8 : N_RST - 16);
      ext_q    <= N_RST < 16;
      frac_q   <= '0;
      doff_r   <= 1'b0;
      dith_q   <= 1'b1;
      fracen_q <= 1'b0;
      run_q    <= 1'b0;
      bov_q    <= 4'd0;
      icp_q    <= 2'(ICP_RST);
      lol_q    <= 1'b0;
      done_q   <= 1'b0;
      locked_q <= 1'b0;
      ckoen_q  <= 1'b0;
      err_q    <= 4'd0;
      en_q     <= 1'b0;
      pre_q    <= 1'b0;
      cp_q     <= 1'b0;
    end else begin
      state_q  <= state_n;
      tmr_q    <= tmr_n;
      cnting_q <= cnting_n;
      sp_q     <= sp_n;
      trim_q   <= trim_n;
      code_q   <= code_n;
      bitm_q   <= bitm_n;
      kd_q     <= kd_n;
      kv_q     <= kv_n;
      st_q     <= st_n;
      lk_q     <= lk_n;
      gd_q     <= gd_n;
      nw_q     <= nw_n;
      ub_q     <= ub_n;
      sum_q    <= sum_n;
      en_r     <= en_rn;
      ar_r     <= ar_rn;
      ovr_r    <= ovr_rn;
      p_q      <= p_n;
      ext_q    <= ext_n;
      frac_q   <= frac_n;
      doff_r   <= doff_rn;
      dith_q   <= dith_n;
      fracen_q <= fracen_n;
      run_q    <= fracen_n && (state_n == 3'(Q_SEARCH) || state_n == 3'(Q_CLOSE)
                               || state_n == 3'(Q_WAIT) || state_n == 3'(Q_LOCKED));
      bov_q    <= bov_n;
      icp_q    <= icp_n;
      lol_q    <= lol_n;
      done_q   <= done_n;
      locked_q <= locked_n;
      ckoen_q  <= ckoen_n;
      err_q    <= err_n;
      // analog controls from flip-flops, glitch-free
      en_q     <= state_n != 3'(Q_OFF);
      pre_q    <= state_n == 3'(Q_BIAS) || state_n == 3'(Q_SEARCH);
      cp_q     <= state_n == 3'(Q_CLOSE) || state_n == 3'(Q_WAIT) || state_n == 3'(Q_LOCKED);
    end

  assign en     = en_q;
  assign pre    = pre_q;
  assign cp_en  = cp_q;
  assign trim   = trim_q;
  assign icp    = icp_q;
  // the modulator: held in reset in OFF and BIAS and in integer mode; N from P and EXT
  // (P below 8: N = 16 + P or 8 + P is {!EXT, EXT, P[2:0]})
  logic [3:0] sdm_p;
  logic       sdm_ext;
  bora_sdm u_sdm (
    .clk_fb    (clk_fb),
    .rst_n     (run_q),
    .ndiv      ({!ext_q, ext_q, p_q[2:0]}),
    .frac      (frac_q),
    .dither_en (dith_q),
    .p         (sdm_p),
    .ext       (sdm_ext)
  );

  // P and EXT: the modulator's while it runs (fractional mode, SEARCH on), else today's
  // flip-flops. Its P and EXT flip-flops have no reset and show NDIV's decode only from FB's first
  // rise in reset, so they are not taken in BIAS; from BIAS into SEARCH both sides show NDIV's
  // decode, and integer mode never selects them
  assign p      = run_q ? sdm_p : p_q;
  assign ext    = run_q ? sdm_ext : ext_q;
  assign fracen = fracen_q;
  assign ckoen  = ckoen_q;
  assign locked = locked_q;
  assign lol    = lol_q;

  // register read
  always_comb begin
    reg_rdata = '0;
    if (reg_en)
      case (reg_addr)
        AW'(A_CTRL): begin
          reg_rdata[C_EN]   = en_r;
          reg_rdata[C_AR]   = ar_r;
          reg_rdata[C_OVR]  = ovr_r;
          reg_rdata[C_DOFF] = doff_r;
        end
        AW'(A_NDIV):  reg_rdata = {3'd0, ext_q ? 5'd8 + 5'(p_q) : 5'd16 + 5'(p_q)};
        AW'(A_BAND):  reg_rdata = {bov_q, trim_q};
        AW'(A_ICP):   reg_rdata[1:0] = icp_q;
        AW'(A_STATUS): begin
          reg_rdata[T_LOCKED]        = locked_q;
          reg_rdata[T_LOL]           = lol_q;
          reg_rdata[T_DONE]          = done_q;
          reg_rdata[T_ERR]           = |err_q;
          reg_rdata[T_BAND+3:T_BAND] = trim_q;
        end
        AW'(A_ERR):   reg_rdata[3:0] = err_q;
        AW'(A_STATE): begin
          reg_rdata[2:0]     = state_q;
          reg_rdata[S_FRACEN] = fracen_q;
        end
        AW'(A_FRACL): reg_rdata = frac_q[7:0];
        AW'(A_FRACH): reg_rdata = frac_q[15:8];
        default: ;
      endcase
  end

endmodule
