// fusret logic testbench

`timescale 1ns / 1ps

module logic_tb;

  localparam realtime Period = 20.0;
  localparam realtime Dwell = 2000.0;
  localparam realtime ResetWidth = 1000.0;
  localparam int Words = 16;

  logic        clk = 1'b0;
  logic        rst_n = 1'bx;
  logic        ce = 1'b0;
  logic        we = 1'b0;
  logic        ret = 1'b1;
  logic [3:0]  addr = 4'h0;
  logic [15:0] din = 16'h0000;
  logic [15:0] dout;
  logic        ready;

  fusret_model dut (.clk, .rst_n, .ce, .we, .ret, .addr, .din, .dout, .ready);

  // Run the clock
  // A stopped clock finishes its high phase and stays low, and a restarted
  // one rises on the next step of the half-period grid.
  bit clock_running = 1'b1;

  always begin
    #(Period / 2);
    if (clock_running || clk) clk = ~clk;
  end

  // Count results
  int failures = 0;

  task automatic check(input bit condition, input string what);
    if (condition) begin
      $display("%9.1f ns  ok    %s", $realtime, what);
    end else begin
      failures++;
      $display("%9.1f ns  FAIL  %s", $realtime, what);
    end
  endtask

  // Record the edges of ready and iso
  // The kit cells carry no delay here, so an edge of ready or iso caused by a
  // clock edge has exactly the time of that clock edge.
  realtime clock_edge = -1.0;
  realtime ready_rise = -1.0;
  realtime ready_fall = -1.0;
  realtime iso_rise = -1.0;
  realtime iso_fall = -1.0;
  int      ready_rises = 0;
  int      iso_falls = 0;

  always @(posedge clk) clock_edge = $realtime;

  always @(posedge ready) begin
    ready_rise = $realtime;
    ready_rises++;
  end

  always @(negedge ready) ready_fall = $realtime;
  always @(posedge dut.iso) iso_rise = $realtime;

  always @(negedge dut.iso) begin
    iso_fall = $realtime;
    iso_falls++;
  end

  // Watch dout while it must stay 0
  bit dout_held = 1'b0;
  int dout_faults = 0;

  always @(dout or dout_held) begin
    if (dout_held && dout !== 16'h0000) begin
      dout_faults++;
      $display("%9.1f ns  FAIL  dout %h before the first read after retention", $realtime, dout);
    end
  end

  function automatic bit retention_headers();
    return dut.ha_n === 1'b1 && dut.hp_n === 1'b1 && dut.hp2_n === 1'b1 && dut.hr_n === 1'b0;
  endfunction

  function automatic bit active_headers();
    return dut.ha_n === 1'b0 && dut.hp_n === 1'b0 && dut.hp2_n === 1'b0 && dut.hr_n === 1'b1;
  endfunction

  function automatic logic [15:0] pattern(input logic [3:0] address);
    return 16'h3C5A + {12'h000, address} * 16'h1111;
  endfunction

  // Expected state
  logic [15:0] reference [Words];
  string       history [Words];
  logic [15:0] dout_expected = 16'h0000;
  string       dout_source = "";
  bit          dout_known = 1'b0;
  bit          awake = 1'b0;
  int          state_faults = 0;

  // Take one edge
  // Inputs change 1 ns after the previous rising edge. dout is checked at the
  // edge itself, where the last read has settled and this edge has not yet
  // reached it through the dout delay.
  task automatic cycle(input bit access, input bit write, input logic [3:0] address,
                       input logic [15:0] data, input bit request);
    ce   = access;
    we   = write;
    addr = address;
    din  = data;
    ret  = request;
    @(posedge clk);

    if (dout_known) begin
      if (dout === dout_expected) check(1'b1, $sformatf("dout %h (%s)", dout, dout_source));
      else check(1'b0, $sformatf("dout %h instead of %h (%s)", dout, dout_expected, dout_source));
    end

    // Predict what this edge does
    if (awake && access && !request) begin
      if (write) begin
        reference[address] = data;
        history[address] = "";
      end else begin
        dout_expected = reference[address];
        dout_source = $sformatf("word %0d read%s", address, history[address]);
        dout_held = 1'b0;
      end
    end
    if (request) begin
      dout_expected = 16'h0000;
      dout_source = "retention";
      dout_known = 1'b1;
    end
    awake = !request;

    #1;
    if (request) dout_held = 1'b1;
    if (ready !== awake) begin
      state_faults++;
      $display("%9.1f ns  FAIL  ready %b after the edge, expected %b", $realtime, ready, awake);
    end
  endtask

  task automatic write_word(input logic [3:0] address, input logic [15:0] data);
    cycle(1'b1, 1'b1, address, data, 1'b0);
  endtask

  task automatic read_word(input logic [3:0] address);
    cycle(1'b1, 1'b0, address, 16'hFFFF, 1'b0);
  endtask

  task automatic idle(input bit request);
    cycle(1'b0, 1'b0, 4'h0, 16'h0000, request);
  endtask

  // Read every word and settle the last read
  task automatic read_all();
    for (int address = 0; address < Words; address++) read_word(address);
    idle(1'b0);
  endtask

  // Enter retention
  // A write presented with the request must be ignored.
  task automatic enter(input logic [3:0] address, input logic [15:0] data);
    check(ready === 1'b1 && dut.iso === 1'b0, "before entry: ready high, iso low");
    cycle(1'b1, 1'b1, address, data, 1'b1);
    history[address] = $sformatf(", kept through a write of %h with ret high", data);
    check(ready === 1'b0 && ready_fall == clock_edge, "entry: ready fell on the edge that sampled ret high");
    check(dut.iso === 1'b1 && iso_rise == clock_edge, "entry: iso rose on the same edge");
    check(retention_headers(), "entry: headers in retention");
    check(dout === 16'h0000, "entry: dout 0 one ns after the edge");
  endtask

  // Wake from retention
  // A read presented with the wake request must be ignored, because ready is
  // still low at that edge. The next edge writes a word, so dout stays 0.
  task automatic wake(input logic [3:0] address, input logic [15:0] data);
    int      rises;
    int      falls;
    realtime wake_edge;

    rises = ready_rises;
    falls = iso_falls;
    check(ready === 1'b0 && dut.iso === 1'b1, "before the wake: ready low, iso high");

    read_word(address);
    wake_edge = clock_edge;
    check(ready === 1'b1 && ready_rises == rises + 1 && ready_rise == wake_edge,
          "wake: ready rose on the edge that sampled ret low");
    check(dut.iso === 1'b1 && iso_falls == falls, "wake: iso still high");
    check(active_headers(), "wake: headers active");

    write_word(address, data);
    check(dut.iso === 1'b0 && iso_falls == falls + 1 && iso_fall == clock_edge,
          "wake: iso fell on the next edge");
    check(ready === 1'b1 && ready_rises == rises + 1, "wake: ready still high");
  endtask

  // Stop and restart the clock
  realtime stopped_edge;

  task automatic stop_clock();
    clock_running = 1'b0;
    stopped_edge = clock_edge;
  endtask

  task automatic start_clock();
    check(clk === 1'b0 && clock_edge == stopped_edge,
          $sformatf("clock stopped for %0.0f ns after the last edge", $realtime - stopped_edge));
    clock_running = 1'b1;
  endtask

  // Pulse rst_n
  // dout is given 1 ns to pass the isolation gate before it is watched.
  task automatic reset_pulse(input realtime width);
    rst_n = 1'b0;
    awake = 1'b0;
    dout_expected = 16'h0000;
    dout_source = "reset";
    #1;
    check(ready === 1'b0 && dut.iso === 1'b1 && retention_headers(),
          "reset: ready low, iso high, headers in retention at once");
    check(dout === 16'h0000, "reset: dout 0");
    dout_held = 1'b1;
    #(width - 1.0);
    rst_n = 1'b1;
  endtask

  // Check the monitors and the model's counters
  task automatic phase_end(input string phase);
    check(state_faults == 0, $sformatf("%s: ready followed ret at every edge", phase));
    check(dout_faults == 0, $sformatf("%s: dout 0 from entry to the first read", phase));
    check(dut.u_array.rail_shorts == 0, $sformatf("%s: no rail short in the model", phase));
    check(dut.u_array.floating_losses == 0, $sformatf("%s: no floating loss in the model", phase));
    check(dut.u_array.early_accesses == 0, $sformatf("%s: no early access in the model", phase));
  endtask

  initial begin
    $display("fusret logic bench");

    // Reset from power-up
    // rst_n starts unknown so that its fall is an edge for the registers.
    #1 rst_n = 1'b0;
    repeat (3) @(posedge clk);
    #1;
    check(ready === 1'b0 && dut.iso === 1'b1, "power-up reset: ready low, iso high");
    check(retention_headers(), "power-up reset: headers in retention");
    check(dout === 16'h0000, "power-up reset: dout 0");
    dout_known = 1'b1;
    dout_source = "reset";
    dout_held = 1'b1;

    // Release reset in retention
    rst_n = 1'b1;
    cycle(1'b1, 1'b1, 4'h9, 16'h9999, 1'b1);
    idle(1'b1);
    check(ready === 1'b0 && dut.iso === 1'b1, "released with ret high: still in retention");

    // Wake and test every word
    $display("words");
    wake(4'h0, 16'h0000);
    for (int address = 0; address < Words; address++) begin
      write_word(address, pattern(address));
      read_word(address);
    end
    for (int address = 0; address < Words; address++) begin
      write_word(address, ~pattern(address));
      read_word(address);
    end
    read_all();
    phase_end("words");

    // Dwell in retention with the clock stopped
    $display("retention with the clock stopped");
    enter(4'h5, pattern(4'h5));
    stop_clock();
    #(Dwell);
    check(retention_headers() && dout === 16'h0000, "dwell: headers in retention, dout 0");
    start_clock();
    cycle(1'b1, 1'b1, 4'h9, 16'h0000, 1'b1);
    cycle(1'b1, 1'b0, 4'h9, 16'h0000, 1'b1);
    check(ready === 1'b0 && dut.iso === 1'b1, "accesses in retention: ready low, iso high");
    wake(4'h2, 16'h1357);
    read_all();
    phase_end("retention");

    // Reset in retention with the clock stopped
    $display("reset in retention");
    enter(4'hA, 16'h0000);
    stop_clock();
    #(Period * 10);
    reset_pulse(ResetWidth);
    #(Period * 10);
    start_clock();
    idle(1'b1);
    idle(1'b1);
    wake(4'hC, 16'hC33C);
    read_all();
    phase_end("reset in retention");

    // Reset while active with the clock stopped
    $display("reset while active");
    idle(1'b0);
    check(ready === 1'b1 && dut.iso === 1'b0 && active_headers(), "active before reset");
    stop_clock();
    #(Period * 2);
    reset_pulse(ResetWidth);
    #(Period * 10);
    start_clock();
    wake(4'h7, 16'h0FF0);
    read_all();
    phase_end("reset while active");

    // Wake for one edge only
    $display("one-edge wake");
    enter(4'hE, 16'hFFFF);
    idle(1'b1);
    begin
      int falls;
      falls = iso_falls;
      idle(1'b0);
      check(ready === 1'b1 && dut.iso === 1'b1, "one-edge wake: ready high, iso high");
      idle(1'b1);
      check(ready === 1'b0 && dut.iso === 1'b1 && iso_falls == falls,
            "one-edge wake: back in retention, iso never fell");
      check(retention_headers(), "one-edge wake: headers in retention");
    end
    idle(1'b1);
    wake(4'h3, 16'h3003);
    read_all();
    phase_end("one-edge wake");

    $display("logic.failures = %0d", failures);
    $finish(0);
  end

  // Limit the run
  initial begin
    #50000;
    $display("%9.1f ns  FAIL  run limit reached", $realtime);
    $display("logic.failures = %0d", failures + 1);
    $finish(0);
  end

endmodule
