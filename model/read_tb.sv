`timescale 1ns / 1ps

module read_tb;

  logic        clk = 1'b0;
  logic        reset_n;
  logic        en = 1'b0;
  logic        we = 1'b0;
  logic        sleep = 1'b0;
  logic [3:0]  addr = 4'd0;
  logic [15:0] din = 16'h0000;
  logic [1:0]  trim;
  wire         ready;
  wire  [15:0] dout;

  dahsen macro (
      .CLK(clk), .RESET_N(reset_n), .EN(en), .WE(we), .ADDR(addr), .DIN(din),
      .SLEEP(sleep), .TRIM(trim), .READY(ready), .DOUT(dout)
  );

  // rising edges at 10 ns + k 20 ns
  initial #10 forever begin
    clk = 1'b1;
    #10 clk = 1'b0;
    #10;
  end

  // the reference deck's sequence: reset, wake, write row 10 and row 5, read row 10, read row 5
  realtime edge_at, changed_at;
  real     equation_ns;
  int      code;

  initial begin
    if (!$value$plusargs("trim=%d", code)) code = 2;
    trim = code[1:0];
    #1 reset_n = 1'b0;
    #4 reset_n = 1'b1;
    #57 {en, we, addr, din} = {1'b1, 1'b1, 4'd10, 16'h0000};
    #20 {addr, din} = {4'd5, 16'hffff};
    #20 {we, addr} = {1'b0, 4'd10};
    #20 addr = 4'd5;
    @(posedge clk);
    edge_at = $realtime;
    changed_at = -1.0;
    en <= #5 1'b0;
    fork
      begin
        @(dout[0]);
        changed_at = $realtime;
      end
      #10;
    join_any
    disable fork;
    #10;

    // a split below the offset leaves DOUT unknown on both reads, so nothing moves;
    // access is then taken from the terms of the sum
    equation_ns = macro.sensed_at + macro.resolve_ns + macro.OUTPUT_LATCH_NS + macro.HOLD_LATCH_NS - edge_at;
    $display("model_split_mv = %0.4f", macro.split_mv);
    $display("model_sae_ns = %0.4f", macro.sensed_at - edge_at);
    $display("model_sum_ns = %0.4f", equation_ns);
    $display("model_unknown = %0d", $isunknown(dout));
    $display("model_access_ns = %0.4f", changed_at >= 0.0 ? changed_at - edge_at : equation_ns);
    $finish;
  end

  initial begin
    #1000;
    $display("model read did not finish");
    $fatal(1);
  end

endmodule
