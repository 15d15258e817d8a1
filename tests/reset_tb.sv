`timescale 1ns / 1ps

module reset_tb;

  logic        clk = 1'b0;
  logic        reset_n;
  logic        en = 1'b0;
  logic        we = 1'b0;
  logic        sleep = 1'b0;
  logic [3:0]  addr = 4'h0;
  logic [15:0] din = 16'h0000;
  wire  [3:0]  a;
  wire  [15:0] d;
  wire         wl_en, pre_n, wr, sae_go, clamp, iso, header_n, ready;

  controller dut (.*);

  always #10 clk = ~clk;

  int unknown = 0;

  task automatic count(input string when);
    logic [27:0] outputs = {a, wl_en, pre_n, wr, d, sae_go, clamp, iso, header_n, ready};
    string       names[28] = '{"a[3]", "a[2]", "a[1]", "a[0]", "wl_en", "pre_n", "wr",
                               "d[15]", "d[14]", "d[13]", "d[12]", "d[11]", "d[10]", "d[9]",
                               "d[8]", "d[7]", "d[6]", "d[5]", "d[4]", "d[3]", "d[2]", "d[1]",
                               "d[0]", "sae_go", "clamp", "iso", "header_n", "ready"};
    for (int index = 0; index < 28; index++)
      if (outputs[27-index] !== 1'b0 && outputs[27-index] !== 1'b1) begin
        unknown++;
        $display("%s is %b %s", names[index], outputs[27-index], when);
      end
  endtask

  // asserted at time zero, so that the rtl's flops see it fall from unknown
  initial begin
    reset_n = 1'b0;
    #1;
    count("in reset before the first edge");
    repeat (3) @(posedge clk);
    #5;
    count("after three edges in reset");

    // release in the low phase, then the synchroniser and the wake
    @(negedge clk);
    #3;
    reset_n = 1'b1;
    repeat (6) @(posedge clk);
    #5;
    count("after release and wake");

    $display("unknown_outputs %0d", unknown);
    $finish(0);
  end

endmodule
