`timescale 1ns / 1ps

module controller (
    input  logic        clk,
    input  logic        reset_n,
    input  logic        en,
    input  logic        we,
    input  logic [3:0]  addr,
    input  logic [15:0] din,
    input  logic        sleep,
    output logic [3:0]  a,
    output logic        wl_en,
    output logic        pre_n,
    output logic        wr,
    output logic [15:0] d,
    output logic        sae_go,
    output logic        clamp,
    output logic        iso,
    output logic        header_n,
    output logic        ready
);

  logic       gated_clk;
  logic       falling_clk;
  logic       close_request;
  logic       reopen_n;
  logic       clock_closed, clock_open;
  logic [1:0] reset_sync;
  logic       rst_n;
  logic       sleep_seen;
  logic       clamp_state;
  logic       header_off;
  logic       clear_armed;

  // clock gate
  // clk and a flop that only the gated clock's falling edge can close, so the gate
  // closes while clk is low and then holds every node still. the flop's reset reopens
  // it, and clk high holds that off, so it opens only while clk is low too. sleep
  // falling late in a low phase would clip the next edge, so sleep must change soon
  // after a rising edge, as a synchronous soc drives it. an edge clipped by reset_n
  // reaches only flops that reset_n already holds.
  assign close_request = sleep & header_off & rst_n;

  sg13g2_a21o_1 gate_reopen (
      .X (reopen_n),
      .A1(sleep),
      .A2(reset_n),
      .B1(clk)
  );

  sg13g2_inv_1 gate_invert (
      .Y(falling_clk),
      .A(gated_clk)
  );

  sg13g2_dfrbp_1 gate_state (
      .Q      (clock_closed),
      .Q_N    (clock_open),
      .CLK    (falling_clk),
      .D      (close_request),
      .RESET_B(reopen_n)
  );

  sg13g2_and2_1 gate_and (
      .X(gated_clk),
      .A(clk),
      .B(clock_open)
  );

  // reset synchroniser
  always_ff @(posedge gated_clk or negedge reset_n)
    if (!reset_n) reset_sync <= 2'b00;
    else          reset_sync <= {reset_sync[0], 1'b1};

  assign rst_n = reset_sync[1];

  // sleep handshake
  always_ff @(posedge gated_clk or negedge rst_n)
    if (!rst_n) begin
      sleep_seen <= 1'b1;
      header_off <= 1'b1;
    end else begin
      sleep_seen <= sleep;
      header_off <= sleep & clamp_state;
    end

  // access clear
  // this flop stays out of the reset, so that a reset arms the clear on the next rising
  // edge, as sleep does, and never at once. the clamp drops the wordline enable at once,
  // and the address then holds for at least half a period while the wordline falls.
  // the gated clock keeps running in reset, since the gate cannot close while rst_n is low.
  always_ff @(posedge gated_clk)
    clear_armed <= clamp_state;

  always_ff @(negedge gated_clk or negedge rst_n)
    if (!rst_n) clamp_state <= 1'b1;
    else        clamp_state <= sleep_seen;

  assign clamp    = clamp_state;
  assign iso      = clamp_state;
  assign ready    = ~clamp_state;
  assign header_n = header_off;

  // access registers on the periphery rail
  // they are cleared from the rising edge after the clamp until the clamp lets go,
  // so they come out of the rail's power-up in a known state. clearing them at the
  // clamp edge itself, after sleep or reset, would move the address while the last
  // wordline still falls.
  controller_access access (
      .clk   (gated_clk),
      .clear (clamp_state & clear_armed),
      .hold  (clamp_state),
      .en    (en),
      .we    (we),
      .addr  (addr),
      .din   (din),
      .a     (a),
      .wl_en (wl_en),
      .pre_n (pre_n),
      .wr    (wr),
      .d     (d),
      .sae_go(sae_go)
  );

endmodule

module controller_access (
    input  logic        clk,
    input  logic        clear,
    input  logic        hold,
    input  logic        en,
    input  logic        we,
    input  logic [3:0]  addr,
    input  logic [15:0] din,
    output logic [3:0]  a,
    output logic        wl_en,
    output logic        pre_n,
    output logic        wr,
    output logic [15:0] d,
    output logic        sae_go
);

  logic wordline_launch, wordline_end;
  logic sense_launch, sense_end;
  logic write_launch, write_end;
  logic [3:0] row;
  logic start;

  assign start = en & ~hold;

  // access launch
  always_ff @(posedge clk or posedge clear)
    if (clear) begin
      row             <= '0;
      d               <= '0;
      wordline_launch <= 1'b0;
      sense_launch    <= 1'b0;
      write_launch    <= 1'b0;
    end else if (start) begin
      row             <= addr;
      wordline_launch <= ~wordline_launch;
      if (we) begin
        d            <= din;
        write_launch <= ~write_launch;
      end else begin
        sense_launch <= ~sense_launch;
      end
    end

  // access end
  always_ff @(negedge clk or posedge clear)
    if (clear) begin
      wordline_end <= 1'b0;
      sense_end    <= 1'b0;
      write_end    <= 1'b0;
    end else begin
      wordline_end <= wordline_launch;
      sense_end    <= sense_launch;
      write_end    <= write_launch;
    end

  // pulse and address outputs
  // each pulse is the difference of a rising-edge toggle and its falling-edge
  // copy, so exactly one input of each gate moves per clock edge. a pair cleared
  // from 1,1 can leave a runt, so the pulses are also held low by the clamp,
  // which rises half a period before the clear. the address outputs and wl_en
  // leave on the same edge, and the row decoder delays wl_en by a replica of the
  // address path, so the flow must bound the skew among wl_en, a, sae_go, pre_n
  // and wr below that replica margin. the clear already holds the row at zero, so
  // its gate on the address changes nothing but the delay, which it brings closer
  // to the pulses'.
  assign a      = row & {4{~clear}};
  assign wl_en  = (wordline_launch ^ wordline_end) & ~hold;
  assign pre_n  = (wordline_launch ^ wordline_end) & ~hold;
  assign sae_go = (sense_launch ^ sense_end) & ~hold;
  assign wr     = (write_launch ^ write_end) & ~hold;

endmodule
