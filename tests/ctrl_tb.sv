// fusret_ctrl testbench

`timescale 1ns / 1ps

module ctrl_tb;

  localparam real Period = 20.0;

  logic        clk = 1'b0;
  logic        rst_n = 1'bx;
  logic        ce = 1'b0;
  logic        we = 1'b0;
  logic        ret = 1'b1;
  logic [3:0]  addr = 4'h0;
  logic [15:0] din = 16'h0000;
  logic [15:0] q = 16'h0000;

  logic [3:0]  a;
  logic [15:0] d;
  logic        clk_acc;
  logic        wr;
  logic        ha_n;
  logic        hr_n;
  logic        hp_n;
  logic        hp2_n;
  logic        iso;
  logic        ready;
  logic [15:0] dout;

  fusret_ctrl dut (
      .clk, .rst_n, .ce, .we, .ret, .addr, .din, .q,
      .a, .d, .clk_acc, .wr, .ha_n, .hr_n, .hp_n, .hp2_n, .iso, .ready, .dout
  );

  always #(Period / 2) clk = ~clk;

  // Count results
  int passed = 0;
  int failed = 0;

  task automatic check(input bit condition, input string what);
    if (condition) begin
      passed++;
      $display("%8.1f ns  ok    %s", $realtime, what);
    end else begin
      failed++;
      $display("%8.1f ns  FAIL  %s", $realtime, what);
    end
  endtask

  // Record the header edge order
  // The kit models have no delay, so the order of the header edges within a
  // time step is kept as an event count next to the time.
  int     order = 0;
  int     overlaps = 0;
  int     hp_fall_order = 0;
  int     hp2_fall_order = 0;
  int     ha_rise_order = 0;
  int     hr_fall_order = 0;
  int     hr_rise_order = 0;
  int     ha_fall_order = 0;

  always @(ha_n or hr_n) begin
    order++;
    if (ha_n === 1'b0 && hr_n === 1'b0) begin
      overlaps++;
      $display("%8.1f ns  FAIL  ha_n and hr_n both low", $realtime);
    end
  end

  int     delayed_rise_order = 0;
  int     delayed_fall_order = 0;
  int     twice_fall_order = 0;

  always @(posedge dut.sleep_delayed)       delayed_rise_order = ++order;
  always @(negedge dut.sleep_delayed)       delayed_fall_order = ++order;
  always @(negedge dut.sleep_delayed_twice) twice_fall_order   = ++order;
  always @(negedge hp_n)  hp_fall_order  = ++order;
  always @(negedge hp2_n) hp2_fall_order = ++order;
  always @(posedge ha_n)  ha_rise_order  = ++order;
  always @(negedge hr_n)  hr_fall_order  = ++order;
  always @(posedge hr_n)  hr_rise_order  = ++order;
  always @(negedge ha_n)  ha_fall_order  = ++order;

  // Count clk_acc pulses
  int pulses = 0;
  int early_pulses = 0;

  always @(posedge clk_acc) begin
    pulses++;
    if (clk !== 1'b1) early_pulses++;
  end

  // Step one cycle
  // Outputs are read 2 ns after a rising edge, and inputs change right after.
  task automatic next_edge();
    @(posedge clk);
    #2;
  endtask

  task automatic set_inputs(input bit access, input bit write, input logic [3:0] address,
                            input logic [15:0] data, input bit request);
    ce   = access;
    we   = write;
    addr = address;
    din  = data;
    ret  = request;
  endtask

  // Use a reduction XOR, which is unknown when any bit is. Icarus gave a wrong
  // $isunknown result for this concatenation inside a function.
  function automatic bit no_unknown();
    return (^{a, d, clk_acc, wr, ha_n, hr_n, hp_n, hp2_n, iso, ready, dout}) !== 1'bx;
  endfunction

  function automatic bit retention_gates();
    return ha_n === 1'b1 && hp_n === 1'b1 && hp2_n === 1'b1 && hr_n === 1'b0;
  endfunction

  function automatic bit active_gates();
    return ha_n === 1'b0 && hp_n === 1'b0 && hp2_n === 1'b0 && hr_n === 1'b1;
  endfunction

  int count;

  initial begin
    $display("fusret_ctrl testbench");
    q = 16'h1234;

    // Power up
    // rst_n starts unknown so that its fall is an edge for the RTL registers.
    #1 rst_n = 1'b0;

    // Reset into retention
    $display("reset");
    repeat (3) next_edge();
    check(no_unknown(), "no unknown output during reset");
    check(iso === 1'b1 && ready === 1'b0, "reset: iso = 1, ready = 0");
    check(retention_gates(), "reset: ha_n = hp_n = hp2_n = 1, hr_n = 0");
    check(dout === 16'h0000, "reset: dout = 0");
    check(a === 4'h0 && d === 16'h0000 && wr === 1'b0 && clk_acc === 1'b0, "reset: a, d, wr, clk_acc = 0");

    // Ignore requests in retention
    #1 rst_n = 1'b1;
    set_inputs(1, 1, 4'h9, 16'hFFFF, 1);
    count = pulses;
    repeat (2) next_edge();
    check(pulses == count, "retention: access with ret = 1 gives no clk_acc");
    check(a === 4'h0 && d === 16'h0000 && wr === 1'b0, "retention: a, d, wr unchanged");
    check(no_unknown() && retention_gates() && iso === 1'b1, "retention: state held after reset release");

    // Exit retention
    $display("exit");
    set_inputs(1, 1, 4'h3, 16'h1111, 0);
    count = pulses;
    next_edge();
    check(ready === 1'b1, "exit edge: ready rises on the edge sampling ret = 0");
    check(iso === 1'b1, "exit edge: iso still high");
    check(dout === 16'h0000, "exit edge: dout still 0");
    check(active_gates(), "exit edge: headers switch to active");
    check(hr_rise_order < delayed_fall_order, "exit edge: hr_n rises ahead of the delay");
    check(delayed_fall_order < ha_fall_order && delayed_fall_order < hp_fall_order,
          "exit edge: ha_n and hp_n fall after the delay");
    check(twice_fall_order < hp2_fall_order && hp_fall_order < hp2_fall_order,
          "exit edge: hp2_n falls after the second delay");
    check(pulses == count, "exit edge: access with ready = 0 gives no clk_acc");
    check(a === 4'h0 && d === 16'h0000 && wr === 1'b0, "exit edge: a, d, wr unchanged");

    // Write the first word
    $display("accesses");
    set_inputs(1, 1, 4'h5, 16'hA5A5, 0);
    count = pulses;
    next_edge();
    check(iso === 1'b0, "next edge: iso falls");
    check(dout === 16'h1234, "next edge: dout follows q");
    check(pulses == count + 1 && clk_acc === 1'b1, "write: clk_acc pulses");
    check(a === 4'h5 && d === 16'hA5A5 && wr === 1'b1, "write: a = 5, d = A5A5, wr = 1");
    @(negedge clk) #1;
    check(clk_acc === 1'b0, "write: clk_acc low in the low phase");

    // Read and keep the write data
    set_inputs(1, 0, 4'hA, 16'hFFFF, 0);
    count = pulses;
    next_edge();
    check(pulses == count + 1, "read: clk_acc pulses");
    check(a === 4'hA && wr === 1'b0 && d === 16'hA5A5, "read: a = A, wr = 0, d unchanged");

    // Idle for a cycle
    set_inputs(0, 1, 4'h7, 16'h0F0F, 0);
    count = pulses;
    q = 16'h8001;
    next_edge();
    check(pulses == count && clk_acc === 1'b0, "idle: no clk_acc");
    check(a === 4'hA && wr === 1'b0 && d === 16'hA5A5, "idle: a, d, wr unchanged");
    check(dout === 16'h8001, "idle: dout follows q");

    // Write a second word
    set_inputs(1, 1, 4'hF, 16'h5A5A, 0);
    count = pulses;
    next_edge();
    check(pulses == count + 1, "write: clk_acc pulses");
    check(a === 4'hF && d === 16'h5A5A && wr === 1'b1, "write: a = F, d = 5A5A, wr = 1");

    // Enter retention
    $display("entry");
    set_inputs(1, 0, 4'h6, 16'h0000, 1);
    count = pulses;
    next_edge();
    check(iso === 1'b1 && ready === 1'b0, "entry edge: iso rises, ready falls");
    check(dout === 16'h0000, "entry edge: dout = 0");
    check(retention_gates(), "entry edge: headers switch to retention");
    check(ha_rise_order < delayed_rise_order && delayed_rise_order < hr_fall_order,
          "entry edge: ha_n rises ahead of the delay, hr_n falls after it");
    check(pulses == count, "entry edge: access sampled with ret = 1 gives no clk_acc");
    check(a === 4'hF && d === 16'h5A5A && wr === 1'b1, "entry edge: a, d, wr unchanged");

    // Exit and enter in back-to-back cycles
    $display("short exit");
    set_inputs(1, 1, 4'h1, 16'h0001, 0);
    count = pulses;
    next_edge();
    check(ready === 1'b1 && iso === 1'b1 && active_gates(), "short exit: ready and active headers");
    set_inputs(1, 1, 4'h2, 16'h0002, 1);
    next_edge();
    check(ready === 1'b0 && iso === 1'b1 && retention_gates(), "short exit: back in retention");
    check(pulses == count, "short exit: no access accepted");

    // Reset while active
    $display("reset while active");
    set_inputs(0, 0, 4'h0, 16'h0000, 0);
    repeat (2) next_edge();
    check(ready === 1'b1 && iso === 1'b0 && active_gates(), "active before reset");
    set_inputs(1, 1, 4'hC, 16'hCCCC, 0);
    next_edge();
    check(a === 4'hC && d === 16'hCCCC && wr === 1'b1, "write before reset");
    #3 rst_n = 1'b0;
    #1;
    check(iso === 1'b1 && ready === 1'b0 && retention_gates(), "reset: retention at once");
    check(a === 4'h0 && d === 16'h0000 && wr === 1'b0 && dout === 16'h0000, "reset: a, d, wr, dout cleared");
    count = pulses;
    repeat (2) next_edge();
    check(pulses == count && no_unknown(), "reset: no clk_acc, no unknown output");

    // Summarise
    check(overlaps == 0, "ha_n and hr_n never both low");
    check(early_pulses == 0, "clk_acc only in the clock high phase");
    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

  // Limit the run
  initial begin
    #5000;
    $display("FAIL  run limit reached");
    $display("%0d passed, %0d failed", passed, failed + 1);
    $finish;
  end

endmodule
