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

  // a and d hold until the first rising edge in reset clears them, so that a reset never
  // moves the address under a falling wordline; every other output is forced at once
  task automatic count(input string when, input bit registers);
    logic [27:0] outputs = {a, wl_en, pre_n, wr, d, sae_go, clamp, iso, header_n, ready};
    string       names[28] = '{"a[3]", "a[2]", "a[1]", "a[0]", "wl_en", "pre_n", "wr",
                               "d[15]", "d[14]", "d[13]", "d[12]", "d[11]", "d[10]", "d[9]",
                               "d[8]", "d[7]", "d[6]", "d[5]", "d[4]", "d[3]", "d[2]", "d[1]",
                               "d[0]", "sae_go", "clamp", "iso", "header_n", "ready"};
    for (int index = 0; index < 28; index++)
      if ((registers || names[index][0] != "a" && names[index][0] != "d") &&
          outputs[27-index] !== 1'b0 && outputs[27-index] !== 1'b1) begin
        unknown++;
        $display("%s is %b %s", names[index], outputs[27-index], when);
      end
  endtask

  // asserted at time zero, so that the rtl's flops see it fall from unknown
  initial begin
    reset_n = 1'b0;
    #1;
    count("in reset before the first edge", 1'b0);
    @(posedge clk);
    #0.5;
    count("in reset after the first edge", 1'b1);
    repeat (2) @(posedge clk);
    #5;
    count("after three edges in reset", 1'b1);

    // release in the low phase, then the synchroniser and the wake
    @(negedge clk);
    #3;
    reset_n = 1'b1;
    repeat (6) @(posedge clk);
    #5;
    count("after release and wake", 1'b1);

    $display("unknown_outputs %0d", unknown);
    $finish(0);
  end

endmodule
