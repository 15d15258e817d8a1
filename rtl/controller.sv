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
  logic       clock_enable;
  logic [1:0] reset_sync;
  logic       rst_n;
  logic       sleep_seen;
  logic       clamp_state;
  logic       header_off;
  logic       start;
  logic       wordline_launch, wordline_end;
  logic       sense_launch, sense_end;
  logic       write_launch, write_end;

  // clock gate
  // the enable follows sleep without a register, so the gate reopens as soon as
  // sleep falls and the release edge reaches the flops. it also stays open until
  // the reset synchroniser has released, so a reset under sleep settles first.
  assign clock_enable = ~(sleep & header_off & rst_n);

  sg13g2_lgcp_1 clock_gate (
      .GCLK(gated_clk),
      .CLK (clk),
      .GATE(clock_enable)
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

  always_ff @(negedge gated_clk or negedge rst_n)
    if (!rst_n) clamp_state <= 1'b1;
    else        clamp_state <= sleep_seen;

  assign clamp    = clamp_state;
  assign iso      = clamp_state;
  assign ready    = ~clamp_state;
  assign header_n = header_off;

  // access launch
  assign start = en & ~clamp_state;

  always_ff @(posedge gated_clk or negedge rst_n)
    if (!rst_n) begin
      a               <= '0;
      d               <= '0;
      wordline_launch <= 1'b0;
      sense_launch    <= 1'b0;
      write_launch    <= 1'b0;
    end else if (start) begin
      a               <= addr;
      wordline_launch <= ~wordline_launch;
      if (we) begin
        d            <= din;
        write_launch <= ~write_launch;
      end else begin
        sense_launch <= ~sense_launch;
      end
    end

  // access end
  // reset clears both flops of a pair at once, so a pair that reads 1,1 can
  // leave a runt on its pulse output while reset is asserted. the wordline
  // clamps and isolation switch on at the same moment, which covers it.
  always_ff @(negedge gated_clk or negedge rst_n)
    if (!rst_n) begin
      wordline_end <= 1'b0;
      sense_end    <= 1'b0;
      write_end    <= 1'b0;
    end else begin
      wordline_end <= wordline_launch;
      sense_end    <= sense_launch;
      write_end    <= write_launch;
    end

  // pulse outputs
  // each pulse is the difference of a rising-edge toggle and its falling-edge
  // copy, so exactly one input of each gate moves per clock edge and the
  // outputs cannot glitch. the address outputs and wl_en leave here on the same
  // edge. the row decoder delays wl_en by a replica of the address path, so the
  // routing skew of any address bit behind wl_en must stay below that replica
  // margin, and the flow must bound the skew among wl_en, a, sae_go, pre_n and wr.
  assign wl_en  = wordline_launch ^ wordline_end;
  assign pre_n  = wordline_launch ^ wordline_end;
  assign sae_go = sense_launch ^ sense_end;
  assign wr     = write_launch ^ write_end;

endmodule
