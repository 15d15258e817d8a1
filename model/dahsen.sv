`timescale 1ns / 1ps

module dahsen #(
    parameter real CONTROLLER_NS     = `DAHSEN_CONTROLLER_NS,
    parameter real WORDLINE_NS       = `DAHSEN_WORDLINE_NS,
    parameter real REPLICA_WORDLINE_NS = `DAHSEN_REPLICA_WORDLINE_NS,
    parameter real REPLICA_FALL_NS_0 = `DAHSEN_REPLICA_FALL_NS_0,
    parameter real REPLICA_FALL_NS_1 = `DAHSEN_REPLICA_FALL_NS_1,
    parameter real REPLICA_FALL_NS_2 = `DAHSEN_REPLICA_FALL_NS_2,
    parameter real REPLICA_FALL_NS_3 = `DAHSEN_REPLICA_FALL_NS_3,
    parameter real SAE_DRIVER_NS     = `DAHSEN_SAE_DRIVER_NS,
    parameter real SAE_FALL_NS_0     = `DAHSEN_SAE_FALL_NS_0,
    parameter real SAE_FALL_NS_1     = `DAHSEN_SAE_FALL_NS_1,
    parameter real SAE_FALL_NS_2     = `DAHSEN_SAE_FALL_NS_2,
    parameter real SAE_FALL_NS_3     = `DAHSEN_SAE_FALL_NS_3,
    parameter real SLEW_MV_PER_NS    = `DAHSEN_SLEW_MV_PER_NS,
    parameter real AMPLIFIER_BASE_NS = `DAHSEN_AMPLIFIER_BASE_NS,
    parameter real AMPLIFIER_TAU_NS  = `DAHSEN_AMPLIFIER_TAU_NS,
    parameter real OUTPUT_LATCH_NS   = `DAHSEN_OUTPUT_LATCH_NS,
    parameter real HOLD_LATCH_NS     = `DAHSEN_HOLD_LATCH_NS,
    parameter real OFFSET_MV         = `DAHSEN_OFFSET_MV,
    parameter real RELEASE_NS        = `DAHSEN_RELEASE_NS
) (
    input  logic        CLK,
    input  logic        RESET_N,
    input  logic        EN,
    input  logic        WE,
    input  logic [3:0]  ADDR,
    input  logic [15:0] DIN,
    input  logic        SLEEP,
    input  logic [1:0]  TRIM,
    output logic        READY,
    output logic [15:0] DOUT
);

  // amplifier resolution is AMPLIFIER_BASE_NS at this split
  localparam real REFERENCE_SPLIT_MV = 100.0;

  logic [3:0]  a;
  logic [15:0] d;
  logic        wl_en, pre_n, wr, sae_go, clamp, iso, header_n, ready;

  controller control (
      .clk     (CLK),
      .reset_n (RESET_N),
      .en      (EN),
      .we      (WE),
      .addr    (ADDR),
      .din     (DIN),
      .sleep   (SLEEP),
      .a       (a),
      .wl_en   (wl_en),
      .pre_n   (pre_n),
      .wr      (wr),
      .d       (d),
      .sae_go  (sae_go),
      .clamp   (clamp),
      .iso     (iso),
      .header_n(header_n),
      .ready   (ready)
  );

  // controller outputs, clock to pin
  logic [3:0]  a_pin;
  logic [15:0] d_pin;
  logic        wl_en_pin, wr_pin, sae_go_pin, clamp_pin, iso_pin, header_n_pin;

  always @(a)        a_pin        <= #(CONTROLLER_NS) a;
  always @(d)        d_pin        <= #(CONTROLLER_NS) d;
  always @(wl_en)    wl_en_pin    <= #(CONTROLLER_NS) wl_en;
  always @(wr)       wr_pin       <= #(CONTROLLER_NS) wr;
  always @(sae_go)   sae_go_pin   <= #(CONTROLLER_NS) sae_go;
  always @(clamp)    clamp_pin    <= #(CONTROLLER_NS) clamp;
  always @(iso)      iso_pin      <= #(CONTROLLER_NS) iso;
  always @(header_n) header_n_pin <= #(CONTROLLER_NS) header_n;
  always @(ready)    READY        <= #(CONTROLLER_NS) ready;

  // periphery rail
  realtime released_at = 0.0;

  always @(header_n_pin)
    if (header_n_pin === 1'b0) released_at = $realtime;

  function automatic bit awake();
    return header_n_pin === 1'b0 && $realtime >= released_at + RELEASE_NS;
  endfunction

  // array, on the always-on supply
  logic [15:0] array_word[16];

  // wordline time = controller delay + decoder and wordline delay
  realtime     wordline_at = 0.0;
  logic [3:0]  wordline_row;
  bit          wordline_live = 1'b0;

  always @(posedge wl_en_pin) begin
    wordline_at   = $realtime + WORDLINE_NS;
    wordline_row  = a_pin;
    wordline_live = clamp_pin === 1'b0;
  end

  always @(negedge wl_en_pin) wordline_live = 1'b0;

  // write at the wordline's rise; an unpowered or unknown access leaves the row unknown
  always @(posedge wr_pin) begin
    #(WORDLINE_NS);
    if (wordline_live) begin
      if (awake() && !$isunknown(wordline_row)) array_word[wordline_row] = d_pin;
      else if (!$isunknown(wordline_row)) array_word[wordline_row] = 'x;
      else foreach (array_word[row]) array_word[row] = 'x;
    end
  end

  // SAE time = controller delay + replica wordline delay + replica bitline fall to the
  // detector's trip at the code's k cells + SAE driver
  logic sae = 1'b0;

  function automatic real replica_fall_ns(input logic [1:0] code);
    case (code)
      2'd0:    return REPLICA_FALL_NS_0;
      2'd1:    return REPLICA_FALL_NS_1;
      2'd2:    return REPLICA_FALL_NS_2;
      default: return REPLICA_FALL_NS_3;
    endcase
  endfunction

  // sae falls once precharge has restored the replica bitline past the detector
  function automatic real sae_fall_ns(input logic [1:0] code);
    case (code)
      2'd0:    return SAE_FALL_NS_0;
      2'd1:    return SAE_FALL_NS_1;
      2'd2:    return SAE_FALL_NS_2;
      default: return SAE_FALL_NS_3;
    endcase
  endfunction

  always @(sae_go_pin)
    if ($isunknown(TRIM) || $isunknown(sae_go_pin)) sae <= 1'bx;
    else if (sae_go_pin) sae <= #(REPLICA_WORDLINE_NS + replica_fall_ns(TRIM) + SAE_DRIVER_NS) 1'b1;
    else sae <= #(sae_fall_ns(TRIM)) 1'b0;

  // split = bitline slew x (SAE time - wordline time)
  // access = SAE time + amplifier resolution at that split + output latch + hold latch
  real         split_mv = 0.0;
  realtime     sensed_at;
  real         resolve_ns;
  logic [15:0] sensed;
  logic [15:0] q = 'x;

  always @(posedge sae) begin
    sensed_at = $realtime;
    split_mv = wordline_live ? SLEW_MV_PER_NS * ($realtime - wordline_at) : 0.0;
    if (!awake() || !wordline_live || $isunknown(wordline_row) || split_mv < OFFSET_MV) sensed = 'x;
    else sensed = array_word[wordline_row];

    // with no split at all, the unknown result comes as late as a read at the offset
    resolve_ns = AMPLIFIER_BASE_NS +
                 AMPLIFIER_TAU_NS * $ln(REFERENCE_SPLIT_MV / (split_mv > 0.0 ? split_mv : OFFSET_MV));
    q <= #(resolve_ns + OUTPUT_LATCH_NS) sensed;
  end

  // output latches lose their state with the rail
  always @(header_n_pin)
    if (header_n_pin !== 1'b0) q <= 'x;

  // hold latch, transparent while SAE is high and iso is low
  logic hold_en;
  logic [15:0] held;

  assign hold_en = sae & ~iso_pin;

  always @* begin
    if (hold_en === 1'b1) held = q;
    else if (hold_en !== 1'b0) held = 'x;
  end

  always @(held) DOUT <= #(HOLD_LATCH_NS) held;

endmodule
