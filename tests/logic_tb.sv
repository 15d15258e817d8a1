`timescale 1ns / 1ps

module logic_tb;

  localparam real PERIOD     = 20.0;
  localparam real SETUP      = 5.0;
  localparam real SAMPLE     = 0.1;
  localparam int  WAKE_EDGES = 5;

  logic        clk = 1'b0;
  logic        reset_n;
  logic        en = 1'b0;
  logic        we = 1'b0;
  logic        sleep = 1'b0;
  logic [3:0]  addr = 4'd0;
  logic [15:0] din = 16'h0000;
  logic [1:0]  trim = 2'd2;
  wire         ready;
  wire  [15:0] dout;

  dahsen macro (
      .CLK(clk), .RESET_N(reset_n), .EN(en), .WE(we), .ADDR(addr), .DIN(din),
      .SLEEP(sleep), .TRIM(trim), .READY(ready), .DOUT(dout)
  );

  // rising edges at 10 ns + k 20 ns
  initial #(PERIOD / 2) forever begin
    clk = 1'b1;
    #(PERIOD / 2) clk = 1'b0;
    #(PERIOD / 2);
  end

  int checks = 0;
  int failures = 0;

  task automatic check(input bit condition, input string what);
    checks++;
    if (!condition) begin
      failures++;
      $display("FAIL at %0.1f ns: %s", $realtime, what);
    end
  endtask

  // reference model of the handshake, the array and DOUT
  typedef enum {AWAKE, ASLEEP, RESETTING} state_t;

  state_t      state = RESETTING;
  logic [15:0] memory[16];
  logic [15:0] expected = 'x;
  logic [15:0] either = 'x;
  bit          read_launched = 1'b0;
  bit          pulse_optional = 1'b0;
  bit          ready_before_edge = 1'b0;
  bit          started = 1'b0;
  int          edges_since_reset = 0;
  realtime     read_edge_at = -1.0;

  always @(negedge reset_n) begin
    state = RESETTING;
    edges_since_reset = 0;
    // a read cut by reset before its SAE may or may not reach DOUT
    if (read_launched && $realtime - read_edge_at < 1.0) begin
      pulse_optional = 1'b1;
    end
  end

  bit accepted;

  always @(posedge clk) begin
    accepted = 1'b0;
    read_launched = 1'b0;
    pulse_optional = 1'b0;
    if (reset_n === 1'b1) begin
      case (state)
        AWAKE: begin
          accepted = en;
          if (sleep) state = ASLEEP;
        end
        ASLEEP: begin
          // the release edge is refused
          if (!sleep) state = AWAKE;
        end
        RESETTING: begin
          edges_since_reset++;
          if (ready_before_edge) begin
            accepted = en;
            if (sleep) state = ASLEEP;
            else state = AWAKE;
          end else if (edges_since_reset > WAKE_EDGES) begin
            check(1'b0, "no wake after reset");
          end
        end
      endcase
    end
    if (accepted && we) memory[addr] = din;
    if (accepted && !we) begin
      either = expected;
      expected = memory[addr];
      read_launched = 1'b1;
      read_edge_at = $realtime;
      started = 1'b1;
    end
  end

  // hold latch enable pulses in each cycle
  int hold_pulses = 0;

  always @(macro.hold_en)
    if (macro.hold_en === 1'b1) hold_pulses++;

  // samples just before each rising edge
  always @(negedge clk) begin
    #(PERIOD / 2 - SAMPLE);
    ready_before_edge = ready === 1'b1;
    if (started) begin
      if (pulse_optional) begin
        check(dout === expected || dout === either, $sformatf("dout %h after a read cut by reset, want %h or %h",
                                                              dout, expected, either));
        if (dout === either) expected = either;
      end else begin
        check(dout === expected, $sformatf("dout %h, want %h", dout, expected));
        check(hold_pulses == (read_launched ? 1 : 0),
              $sformatf("%0d hold pulses in a cycle that %s a read", hold_pulses,
                        read_launched ? "accepted" : "did not accept"));
      end
      if (state == AWAKE && reset_n === 1'b1) check(ready === 1'b1, "ready low while awake");
      if (state == ASLEEP) check(ready === 1'b0, "ready high while asleep");
    end
    hold_pulses = 0;
  end

  // stimulus, set in the low phase
  int seed = 20261225;

  task automatic step(input logic enable, input logic write, input logic [3:0] row, input logic [15:0] data,
                      input logic request_sleep);
    @(negedge clk);
    #(PERIOD / 2 - SETUP);
    {en, we, addr, din, sleep} = {enable, write, row, data, request_sleep};
    @(posedge clk);
  endtask

  task automatic random_step(input logic request_sleep);
    logic [31:0] draw = $random(seed);
    logic [15:0] data = $random(seed);
    step(draw[3:0] < 4'd13, draw[4], draw[11:8], data, request_sleep);
  endtask

  task automatic random_traffic(input int cycles);
    repeat (cycles) random_step(1'b0);
  endtask

  task automatic read(input logic [3:0] row, input logic request_sleep);
    step(1'b1, 1'b0, row, $random(seed), request_sleep);
  endtask

  task automatic write(input logic [3:0] row, input logic [15:0] data, input logic request_sleep);
    step(1'b1, 1'b1, row, data, request_sleep);
  endtask

  // sleep requested on the edge given by the caller, then a wake with en held high: the
  // release edge is refused and the first access edge after it reads row
  task automatic sleep_and_wake(input int asleep_edges, input logic [3:0] row);
    repeat (asleep_edges) step(1'b1, 1'b0, $random(seed), $random(seed), 1'b1);
    read(row, 1'b0);
    read(row, 1'b0);
  endtask

  // reset asserted inside the access started on the last edge, then a wake with en held high
  task automatic reset_during_access(input real after_edge, input logic [3:0] row);
    #(after_edge) reset_n = 1'b0;
    @(negedge clk);
    #(SETUP) reset_n = 1'b1;
    repeat (WAKE_EDGES) read(row, 1'b0);
  endtask

  logic [3:0] sleep_row;
  logic [3:0] reset_row;

  initial begin
    #1 reset_n = 1'b0;

    // reset, then a wake with en held high
    repeat (2) @(posedge clk);
    @(negedge clk);
    #(SETUP) reset_n = 1'b1;
    repeat (WAKE_EDGES) read($random(seed), 1'b0);

    // fill the array, then random traffic
    for (int row = 0; row < 16; row++) write(row, $random(seed), 1'b0);
    random_traffic(60);

    // sleep on a write edge; the first read after wake is the row written there
    sleep_row = $random(seed);
    read($random(seed), 1'b0);
    write(sleep_row, $random(seed), 1'b1);
    sleep_and_wake(5, sleep_row);
    random_traffic(30);

    // sleep on a read edge, whose word must stay on DOUT through sleep and wake
    read($random(seed), 1'b1);
    sleep_and_wake(4, $random(seed));
    random_traffic(30);

    // reset late in a read, whose word is already on DOUT
    read($random(seed), 1'b0);
    reset_during_access(6.0, $random(seed));
    random_traffic(10);

    // reset late in a write, which has landed
    reset_row = $random(seed);
    write(reset_row, $random(seed), 1'b0);
    reset_during_access(6.0, reset_row);
    random_traffic(10);

    // reset early in a read, before its SAE
    read($random(seed), 1'b0);
    reset_during_access(0.3, $random(seed));
    random_traffic(20);

    step(1'b0, 1'b0, 4'd0, 16'h0000, 1'b0);
    step(1'b0, 1'b0, 4'd0, 16'h0000, 1'b0);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #100000;
    $display("logic bench did not finish");
    $fatal(1);
  end

endmodule
