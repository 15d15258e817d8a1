`timescale 1ns / 1ps

module controller_tb;

  localparam real PERIOD     = 20.0;
  localparam real HALF       = PERIOD / 2;
  localparam real FIRST_RISE = HALF;

  logic        clk = 1'b0;
  logic        reset_n, en, we, sleep;
  logic [3:0]  addr;
  logic [15:0] din;
  wire  [3:0]  a;
  wire  [15:0] d;
  wire         wl_en, pre_n, wr, sae_go, clamp, iso, header_n, ready;

  int passed = 0;
  int failed = 0;

  controller dut (.*);

  always #(HALF) clk = ~clk;

  // bookkeeping
  function automatic bit on_rise(input realtime t);
    real phase = (t - FIRST_RISE) / PERIOD;
    return t >= FIRST_RISE && phase == $floor(phase);
  endfunction

  function automatic bit on_fall(input realtime t);
    real phase = t / PERIOD;
    return t > 0 && phase == $floor(phase);
  endfunction

  task automatic check(input bit condition, input string what);
    if (condition) passed++;
    else begin
      failed++;
      $display("FAIL at %0.3f ns: %s", $realtime, what);
    end
  endtask

  task automatic expect_asleep(input string when);
    check(clamp === 1'b1 && iso === 1'b1 && header_n === 1'b1 && ready === 1'b0 &&
          wl_en === 1'b0 && sae_go === 1'b0 && wr === 1'b0 && pre_n === 1'b0,
          {"asleep state ", when});
  endtask

  task automatic expect_awake_idle(input string when);
    check(clamp === 1'b0 && iso === 1'b0 && header_n === 1'b0 && ready === 1'b1 &&
          wl_en === 1'b0 && sae_go === 1'b0 && wr === 1'b0 && pre_n === 1'b0,
          {"awake and idle ", when});
  endtask

  // inputs change in the low phase, away from both clock edges
  task automatic request(input logic enable, input logic write, input logic [3:0] row,
                         input logic [15:0] data);
    if (clk === 1'b1) begin
      @(negedge clk);
      #2;
    end
    en   = enable;
    we   = write;
    addr = row;
    din  = data;
  endtask

  task automatic after_rise;
    @(posedge clk);
    #1;
  endtask

  task automatic after_fall;
    @(negedge clk);
    #1;
  endtask

  // pulse shape of wl_en, pre_n, sae_go and wr
  wire [3:0] pulse = {wl_en, pre_n, sae_go, wr};
  string     pulse_name[4] = '{"wl_en", "pre_n", "sae_go", "wr"};
  int        pulse_count[4] = '{0, 0, 0, 0};
  realtime   pulse_rise[4];

  for (genvar index = 0; index < 4; index++) begin : pulse_checks
    always @(pulse[3-index])
      if (reset_n === 1'b1) begin
        if (pulse[3-index] === 1'b1) begin
          check(on_rise($realtime), {pulse_name[index], " rises on a rising clock edge"});
          pulse_rise[index] = $realtime;
        end else if (pulse[3-index] === 1'b0) begin
          check(on_fall($realtime), {pulse_name[index], " falls on a falling clock edge"});
          check($realtime - pulse_rise[index] == HALF, {pulse_name[index], " lasts half a period"});
          pulse_count[index]++;
        end else begin
          check(1'b0, {pulse_name[index], " is unknown"});
        end
      end
  end

  always @(posedge sae_go) check(wr === 1'b0, "sae_go and wr never overlap");
  always @(posedge wr) check(sae_go === 1'b0, "wr and sae_go never overlap");

  // a and d move only with an access, or clear while clamped
  realtime address_change = -1.0, data_change = -1.0;
  always @(a) if (reset_n === 1'b1 && clamp === 1'b0 && $realtime > 0) address_change = $realtime;
  always @(d) if (reset_n === 1'b1 && clamp === 1'b0 && $realtime > 0) data_change = $realtime;
  always @(a) if (clamp === 1'b1 && $realtime > 0) check(a === 4'h0, "a changes while clamped only to clear");
  always @(d) if (clamp === 1'b1 && $realtime > 0) check(d === 16'h0000, "d changes while clamped only to clear");

  always @(negedge clk)
    if (reset_n === 1'b1) begin
      if (address_change >= 0)
        check(address_change == pulse_rise[0], "a changes only with a wl_en rise");
      if (data_change >= 0)
        check(data_change == pulse_rise[3], "d changes only with a wr rise");
      address_change = -1.0;
      data_change    = -1.0;
    end

  // a moves only after wl_en has been low for the decoder's time
  // the decoder testbench's wordline is within 1 percent of ground 0.82 ns after wl_en falls
  // at slow_cold, so 2 ns leaves it a margin
  localparam real DECODER_NS = 2.0;

  realtime    wordline_rise = -1.0e9, wordline_fall = -1.0e9;
  logic [3:0] address_before = 4'hx;
  int         address_moves = 0;

  always @(posedge wl_en) wordline_rise = $realtime;
  always @(negedge wl_en) wordline_fall = $realtime;

  always @(a) begin
    if ($realtime > 0 && !$isunknown(address_before)) begin
      address_moves++;
      check((wordline_rise <= wordline_fall || wordline_rise == $realtime) &&
            $realtime - wordline_fall >= DECODER_NS,
            $sformatf("a moves from %h to %h %0.3f ns after wl_en fell", address_before, a,
                      $realtime - wordline_fall));
    end
    address_before = a;
  end

  // outputs stay known once reset has been applied
  bit reset_seen = 1'b0;
  always @(negedge reset_n) reset_seen = 1'b1;

  always @(clk) begin
    #0.5;
    if (reset_seen)
      check(^{a, wl_en, pre_n, wr, d, sae_go, clamp, iso, header_n, ready} !== 1'bx,
            "no output is x or z");
  end

  // activity behind the clock gate
  int gated_edges = 0;
  always @(dut.gated_clk) gated_edges++;

  // the gated clock moves only with clk, in the same direction
  realtime clk_change = -1.0;
  always @(clk) clk_change = $realtime;
  always @(dut.gated_clk)
    if ($realtime > 0)
      check($realtime == clk_change && dut.gated_clk === clk, "gated clock edge is a clk edge");

  // reset_n falling at an offset into the cycle of a write or a read
  task automatic reset_during_access(input logic write, input realtime offset);
    logic [3:0] row = write ? 4'h9 : 4'h6;
    string      what = $sformatf("%s with reset %0.1f ns after its edge", write ? "write" : "read", offset);

    request(1'b1, write, row, 16'h3C3C);
    @(posedge clk);
    #(offset);
    check(wl_en === (offset < HALF) && a === row, {"access under way, ", what});
    reset_n = 1'b0;
    #0.2;
    expect_asleep({"at once, ", what});
    if (offset + 0.2 < PERIOD)
      check(a === row, {"a holds when reset falls, ", what});
    @(posedge clk);
    #0.5;
    check(a === 4'h0 && d === 16'h0000, {"a and d cleared on the first rising edge in reset, ", what});
    request(1'b0, 1'b0, 4'h0, 16'h0000);

    @(negedge clk);
    #3;
    reset_n = 1'b1;
    repeat (3) after_rise;
    after_fall;
    expect_awake_idle({"after the wake, ", what});
  endtask

  // scenario
  int pulses_before;
  int edges_before;
  int rise_index;
  realtime phase_offset[6] = '{0.5, 5.0, 9.9, 10.1, 15.0, 19.9};

  initial begin
    reset_n = 1'b0;
    sleep   = 1'b0;
    en      = 1'b0;
    we      = 1'b0;
    addr    = 4'h0;
    din     = 16'h0000;

    // reset at power-up, before any clock edge
    #3;
    expect_asleep("from reset before the first edge");

    // en during reset is ignored
    request(1'b1, 1'b0, 4'h2, 16'h0000);
    after_rise;
    expect_asleep("with en during reset");

    // wake from reset: the release edge is the third rising edge after reset_n rises
    @(negedge clk);
    #3;
    reset_n = 1'b1;
    for (rise_index = 1; rise_index <= 3; rise_index++) begin
      after_rise;
      check(wl_en === 1'b0 && sae_go === 1'b0, $sformatf("no access at rise %0d after reset", rise_index));
      check(clamp === 1'b1 && iso === 1'b1 && ready === 1'b0, $sformatf("clamped at rise %0d after reset", rise_index));
      if (rise_index < 3)
        check(header_n === 1'b1, $sformatf("header off at rise %0d after reset", rise_index));
    end
    check(header_n === 1'b0, "header on at the release edge, rise 3 after reset");
    check(pulse_count[0] == 0, "read refused on the release edge after reset");
    after_fall;
    expect_awake_idle("at the falling edge after the release edge");

    // first access edge: the read held on en since reset is taken now
    after_rise;
    check(wl_en === 1'b1 && sae_go === 1'b1 && pre_n === 1'b1 && wr === 1'b0,
          "read accepted on the first access edge after reset");
    check(a === 4'h2, "row registered on the first access");
    after_fall;
    expect_awake_idle("after the first read");

    // write then read, back to back
    request(1'b1, 1'b1, 4'h5, 16'hA5C3);
    after_rise;
    check(wl_en === 1'b1 && wr === 1'b1 && pre_n === 1'b1 && sae_go === 1'b0, "write pulse shape");
    check(a === 4'h5 && d === 16'hA5C3, "write row and data registered");
    request(1'b1, 1'b0, 4'h6, 16'h1234);
    check(wl_en === 1'b0 && wr === 1'b0 && pre_n === 1'b0, "write ends on the falling edge");
    after_rise;
    check(wl_en === 1'b1 && sae_go === 1'b1 && pre_n === 1'b1 && wr === 1'b0, "read pulse shape");
    check(a === 4'h6 && d === 16'hA5C3, "read registers the row and leaves d");
    request(1'b1, 1'b0, 4'h9, 16'hFFFF);
    after_rise;
    check(wl_en === 1'b1 && sae_go === 1'b1 && a === 4'h9, "second read back to back");
    request(1'b1, 1'b1, 4'hA, 16'h5A3C);
    after_rise;
    check(wl_en === 1'b1 && wr === 1'b1 && d === 16'h5A3C && a === 4'hA, "write after read");

    // idle cycle keeps precharge on and the row still
    request(1'b0, 1'b1, 4'h3, 16'h0F0F);
    after_rise;
    expect_awake_idle("on a cycle without en");
    check(a === 4'hA && d === 16'h5A3C, "idle cycle keeps a and d");
    check(pulse_count[0] == 5 && pulse_count[1] == 5 && pulse_count[2] == 3 && pulse_count[3] == 2,
          $sformatf("pulse counts after the first accesses %0d %0d %0d %0d", pulse_count[0], pulse_count[1], pulse_count[2], pulse_count[3]));

    // reset asserted in the middle of a write
    request(1'b1, 1'b1, 4'h7, 16'hC3C3);
    @(posedge clk);
    #3;
    check(wl_en === 1'b1 && wr === 1'b1, "write under way before reset");
    reset_n = 1'b0;
    #0.2;
    expect_asleep("at once when reset is asserted mid-cycle");
    check(clk === 1'b1, "reset acted within the high phase");
    after_rise;
    expect_asleep("while reset is held");

    // release in the high phase this time, with en held high throughout
    request(1'b1, 1'b0, 4'h1, 16'h0000);
    @(posedge clk);
    #4;
    reset_n       = 1'b1;
    pulses_before = pulse_count[0];
    for (rise_index = 1; rise_index <= 3; rise_index++) begin
      after_rise;
      check((rise_index == 3) ? header_n === 1'b0 : header_n === 1'b1,
            $sformatf("header at rise %0d after a high-phase reset release", rise_index));
    end
    check(pulse_count[0] == pulses_before && wl_en === 1'b0, "en ignored until ready rises");
    after_fall;
    check(ready === 1'b1 && clamp === 1'b0, "ready after the second reset");
    after_rise;
    check(wl_en === 1'b1 && sae_go === 1'b1 && a === 4'h1, "read accepted after the second reset");

    // sleep with a read on the sleep edge
    @(negedge clk);
    #2;
    en    = 1'b1;
    we    = 1'b0;
    addr  = 4'h3;
    sleep = 1'b1;
    after_rise;
    check(wl_en === 1'b1 && sae_go === 1'b1 && a === 4'h3, "read on the sleep edge is taken");
    check(ready === 1'b1 && clamp === 1'b0 && header_n === 1'b0, "still awake in the sleep edge high phase");
    pulses_before = pulse_count[2];
    after_fall;
    check(pulse_count[2] == pulses_before + 1, "read on the sleep edge completes");
    check(clamp === 1'b1 && iso === 1'b1 && ready === 1'b0 && header_n === 1'b0,
          "clamp, iso and not ready on the falling edge after the sleep edge");
    check(wl_en === 1'b0 && pre_n === 1'b0, "precharge on once clamped");
    check(a === 4'h3, "row held through the clamp edge");
    after_rise;
    check(header_n === 1'b1, "header off one edge after the clamp");
    check(wl_en === 1'b0, "en ignored while entering sleep");
    expect_asleep("after sleep entry");
    check(a === 4'h0 && d === 16'h0000, "access registers cleared after sleep entry");

    // clock gating in sleep
    @(negedge clk);
    #1;
    edges_before = gated_edges;
    repeat (50) @(posedge clk);
    check(gated_edges == edges_before, "gated clock stops in sleep");
    check(dut.awake === 1'b0 && dut.released === 1'b0, "internal state holds in sleep");
    expect_asleep("after 50 cycles asleep with en high");

    // wake with en held high: the release edge refuses the read
    @(negedge clk);
    #3;
    sleep         = 1'b0;
    edges_before  = gated_edges;
    pulses_before = pulse_count[0];
    after_rise;
    check(gated_edges == edges_before + 1, "gate reopens for the release edge");
    check(header_n === 1'b0, "header on at the release edge");
    check(clamp === 1'b1 && iso === 1'b1 && ready === 1'b0, "still clamped in the release edge high phase");
    check(pulse_count[0] == pulses_before && wl_en === 1'b0 && sae_go === 1'b0,
          "read on the release edge is refused");
    after_fall;
    expect_awake_idle("at the falling edge after the release edge");
    after_rise;
    check(wl_en === 1'b1 && sae_go === 1'b1 && a === 4'h3, "read accepted on the first access edge after release");

    // sleep released during the high phase waits for the next rising edge
    request(1'b0, 1'b0, 4'h0, 16'h0000);
    sleep = 1'b1;
    after_rise;
    after_fall;
    after_rise;
    expect_asleep("before a high-phase release");
    @(posedge clk);
    #4;
    sleep        = 1'b0;
    edges_before = gated_edges;
    #1;
    check(header_n === 1'b1 && gated_edges == edges_before, "nothing moves before the next rising edge");
    after_rise;
    check(header_n === 1'b0, "high-phase release takes effect on the next rising edge");
    after_fall;
    expect_awake_idle("after a high-phase release");

    // sleep raised for a single edge turns back at the next one
    @(negedge clk);
    #2;
    sleep = 1'b1;
    after_rise;
    request(1'b1, 1'b1, 4'hC, 16'h00FF);
    sleep = 1'b0;
    check(clamp === 1'b1 && header_n === 1'b0, "single-edge sleep clamps with the header on");
    after_rise;
    check(header_n === 1'b0 && wl_en === 1'b0, "single-edge sleep: release edge keeps the header on");
    after_fall;
    expect_awake_idle("single-edge sleep releases the clamp");
    after_rise;
    check(wl_en === 1'b1 && wr === 1'b1 && d === 16'h00FF, "write accepted after a single-edge sleep");

    // a write on the sleep edge completes, and a write on the release edge is refused
    @(negedge clk);
    #2;
    en    = 1'b1;
    we    = 1'b1;
    addr  = 4'hF;
    din   = 16'hAAAA;
    sleep = 1'b1;
    after_rise;
    check(wl_en === 1'b1 && wr === 1'b1 && a === 4'hF && d === 16'hAAAA, "write on the sleep edge is taken");
    pulses_before = pulse_count[3];
    after_fall;
    check(pulse_count[3] == pulses_before + 1, "write on the sleep edge completes");
    check(clamp === 1'b1 && iso === 1'b1 && ready === 1'b0, "clamped after the sleep-edge write");
    after_rise;
    expect_asleep("after a sleep-edge write");
    repeat (4) @(posedge clk);
    @(negedge clk);
    #3;
    addr  = 4'h0;
    din   = 16'h1234;
    sleep = 1'b0;
    pulses_before = pulse_count[3];
    after_rise;
    check(header_n === 1'b0, "header on at the release edge of a write request");
    check(wl_en === 1'b0 && wr === 1'b0 && a === 4'h0 && d === 16'h0000,
          "write on the release edge is refused");
    after_fall;
    check(pulse_count[3] == pulses_before, "no write pulse in the release cycle");
    expect_awake_idle("after a release edge with a write request");
    after_rise;
    check(wl_en === 1'b1 && wr === 1'b1 && a === 4'h0 && d === 16'h1234,
          "write accepted on the first access edge after release");

    // reset under sleep, then a wake like any other
    request(1'b0, 1'b0, 4'h0, 16'h0000);
    sleep = 1'b1;
    after_rise;
    after_fall;
    after_rise;
    #3;
    reset_n = 1'b0;
    #0.2;
    expect_asleep("when reset is asserted in sleep");
    repeat (2) @(posedge clk);
    #4;
    reset_n = 1'b1;
    repeat (4) @(posedge clk);
    #1;
    edges_before = gated_edges;
    repeat (20) @(posedge clk);
    #1;
    check(gated_edges == edges_before, "gated clock stops after a reset released in sleep");
    expect_asleep("after a reset released in sleep");
    request(1'b1, 1'b0, 4'hE, 16'h0000);
    sleep = 1'b0;
    after_rise;
    check(header_n === 1'b0 && wl_en === 1'b0, "release edge after a reset in sleep");
    after_fall;
    expect_awake_idle("after a reset in sleep");
    after_rise;
    check(wl_en === 1'b1 && sae_go === 1'b1 && a === 4'hE, "read after a reset in sleep");

    // reset in each phase of a write and of a read
    foreach (phase_offset[index]) begin
      reset_during_access(1'b1, phase_offset[index]);
      reset_during_access(1'b0, phase_offset[index]);
    end

    // random traffic against a reference
    begin
      logic [3:0]  expected_row;
      logic [15:0] expected_data;
      logic        take, write;
      int          reads, writes;

      after_fall;
      expected_row  = a;
      expected_data = d;
      reads         = pulse_count[2];
      writes        = pulse_count[3];
      repeat (300) begin
        take  = $urandom_range(0, 3) != 0;
        write = $urandom_range(0, 1);
        request(take, write, 4'($urandom), 16'($urandom));
        after_rise;
        if (take) begin
          expected_row = addr;
          if (write) begin
            expected_data = din;
            writes++;
          end else begin
            reads++;
          end
        end
        check(a === expected_row && d === expected_data, "random traffic: a and d follow the reference");
        check(wl_en === take && wr === (take & write) && sae_go === (take & ~write),
              "random traffic: pulses follow en and we");
      end
      after_fall;
      check(pulse_count[2] == reads && pulse_count[3] == writes, "random traffic: pulse counts");
    end

    check(address_moves > 100, $sformatf("a moved %0d times", address_moves));
    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $stop(0);
    $finish(0);
  end

endmodule
