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

  logic       gated_clk, falling_clk, access_clk;
  logic       close_request;
  logic       reopen_n;
  logic       clock_closed, clock_open;
  logic [1:0] reset_sync;
  logic       sync_stage, sync_late;
  logic       rst_n;
  logic       sleep_late, sleep_n;
  logic       awake;
  logic       released;
  logic       disarmed, armed, disarmed_next;
  logic       sleep_or_reset;
  logic       clamp_state;
  logic       tie_high;

  // the always-on cells are kit cells instantiated by hand, each chosen for its leakage
  // in the asleep state, where every flop and latch but the synchroniser's and the
  // gate's holds 0. a kit flop that holds 0 leaks about a fifth less than one that holds
  // 1. an inverter whose input is 1 asleep is a nor3 with its inputs joined, and one
  // whose input is 0 a nand2 with its inputs joined, because their stacked off devices
  // leak a sixth and a third of an inverter's.
  sg13g2_tiehi tie (
      .L_HI(tie_high)
  );

  // sleep may change at once after a rising edge, and the sampling flops see that edge
  // through the clock gate, so sleep passes a delay cell first for their hold time
  sg13g2_dlygate4sd3_1 sleep_delay (
      .X(sleep_late),
      .A(sleep)
  );

  sg13g2_nor3_1 sleep_invert (
      .Y(sleep_n),
      .A(sleep_late),
      .B(sleep_late),
      .C(sleep_late)
  );

  // clock gate
  // clk and a flop that only the gated clock's falling edge can close, so the gate
  // closes while clk is low and then holds every node still. the flop's reset reopens
  // it, and clk high holds that off, so it opens only while clk is low too. sleep
  // falling late in a low phase would clip the next edge, so sleep must change soon
  // after a rising edge, as a synchronous soc drives it. the synchronised reset
  // reopens the gate as sleep low does, so the clock runs until the synchroniser lets
  // go. with sleep high in reset the flop may take a close request on a falling edge
  // that its reset undoes in the same low phase, while clk holds the and gate low.
  sg13g2_nor3_1 gate_request (
      .Y(close_request),
      .A(sleep_n),
      .B(disarmed),
      .C(awake)
  );

  sg13g2_a21o_1 gate_reopen (
      .X (reopen_n),
      .A1(sleep),
      .A2(rst_n),
      .B1(clk)
  );

  sg13g2_nand2_1 gate_invert (
      .Y(falling_clk),
      .A(gated_clk),
      .B(gated_clk)
  );

  sg13g2_dfrbpq_1 gate_state (
      .Q      (clock_closed),
      .CLK    (falling_clk),
      .D      (close_request),
      .RESET_B(reopen_n)
  );

  sg13g2_nor3_1 gate_open (
      .Y(clock_open),
      .A(clock_closed),
      .B(clock_closed),
      .C(clock_closed)
  );

  sg13g2_and2_1 gate_and (
      .X(gated_clk),
      .A(clk),
      .B(clock_open)
  );

  // the access registers' clock tree starts at a copy of the and gate, which lands on
  // the periphery rail with the tree, so that no tree buffer sits on vdd and the tree
  // is no deeper than behind the gate itself. clk keeps toggling its input while the
  // rail is off, which the clock driver supplies and vdd does not.
  sg13g2_and2_1 access_gate (
      .X(access_clk),
      .A(clk),
      .B(clock_open)
  );

  // reset synchroniser
  // the second stage takes the first through two joined gates, as a delay for the
  // hold time of the flop-to-flop path
  always_ff @(posedge gated_clk or negedge reset_n)
    if (!reset_n) reset_sync <= 2'b00;
    else          reset_sync <= {sync_late, reset_n};

  sg13g2_nor3_1 sync_delay_first (
      .Y(sync_stage),
      .A(reset_sync[0]),
      .B(reset_sync[0]),
      .C(reset_sync[0])
  );

  sg13g2_nand3_1 sync_delay_second (
      .Y(sync_late),
      .A(sync_stage),
      .B(sync_stage),
      .C(sync_stage)
  );

  assign rst_n = reset_sync[1];

  // sleep handshake
  // awake samples sleep on the rising edge, and released follows it on the falling
  // edge, so the clamp rises on the falling edge after the sleep edge and falls on the
  // one after the release edge
  always_ff @(posedge gated_clk or negedge rst_n)
    if (!rst_n) awake <= 1'b0;
    else        awake <= sleep_n;

  // released takes its reset from reset_n, which keeps its removal time off the
  // synchronised reset, since awake holds its input low until the synchroniser lets go
  sg13g2_dllrq_1 release_latch (
      .Q      (released),
      .D      (awake),
      .GATE_N (gated_clk),
      .RESET_B(reset_n)
  );

  sg13g2_nand2_1 clamp_invert (
      .Y(clamp_state),
      .A(released),
      .B(released)
  );

  sg13g2_nand2_1 iso_invert (
      .Y(iso),
      .A(released),
      .B(released)
  );

  assign clamp = clamp_state;
  assign ready = released;

  // access clear and header
  // disarmed samples released on each rising edge, so the clear is armed on the
  // rising edge after the clamp, after sleep or reset, and never at once. it holds
  // through a rising edge that sees sleep low while it is set, so that a single-edge
  // sleep, which never turns the header off, changes one header input per edge. the
  // header is on while any of awake, released and disarmed (out of reset) is set, so
  // it goes off with the clear, one edge after the clamp, and on at the release edge.
  sg13g2_nand2_1 sleep_or_reset_gate (
      .Y(sleep_or_reset),
      .A(sleep_n),
      .B(rst_n)
  );

  sg13g2_o21ai_1 disarm (
      .Y (disarmed_next),
      .A1(sleep_or_reset),
      .A2(armed),
      .B1(clamp_state)
  );

  sg13g2_dfrbpq_1 clear_state (
      .Q      (disarmed),
      .CLK    (gated_clk),
      .D      (disarmed_next),
      .RESET_B(tie_high)
  );

  sg13g2_nand2_1 arm_invert (
      .Y(armed),
      .A(disarmed),
      .B(disarmed)
  );

  sg13g2_a221oi_1 header_gate (
      .Y (header_n),
      .A1(disarmed),
      .A2(rst_n),
      .B1(awake),
      .B2(awake),
      .C1(released)
  );

  // access registers on the periphery rail
  // they are cleared from the rising edge after the clamp until the clamp lets go,
  // so they come out of the rail's power-up in a known state. clearing them at the
  // clamp edge itself, after sleep or reset, would move the address while the last
  // wordline still falls.
  controller_access access (
      .clk   (access_clk),
      .clear (clamp_state & armed),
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
