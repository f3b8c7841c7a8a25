// fusret model figures

`timescale 1ns / 1ps

module model_tb;

  localparam real Period = 20.0;
  localparam real InputDelay = 1.0;
  localparam real Dwell = 200.0;
  localparam logic [15:0] Pattern = 16'hA5C3;
  localparam logic [15:0] Inverse = ~Pattern;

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

  // Clock that the bench can stop
  logic running = 1'b1;
  always begin
    #(Period / 2);
    if (running) clk = ~clk;
  end

  // Record the last dout change
  realtime last_change = 0.0;
  always @(dout) last_change = $realtime;

  int errors = 0;

  task automatic next_edge();
    @(posedge clk);
    #(InputDelay);
  endtask

  task automatic command(input logic enable, input logic write, input logic [3:0] address,
                         input logic [15:0] data);
    ce = enable;
    we = write;
    addr = address;
    din = data;
  endtask

  // Time a read from its edge to the last dout change
  task automatic timed_read(input logic [15:0] expected, output real access);
    realtime start;
    @(posedge clk);
    start = $realtime;
    #(InputDelay);
    command(1'b0, 1'b0, 4'h0, 16'h0000);
    #(Period - InputDelay - 0.01);
    access = last_change - start;
    if (dout !== expected) begin
      errors++;
      $display("%8.2f ns  read %h, expected %h", $realtime, dout, expected);
    end
  endtask

  real access_first;
  real access_second;
  real access_wake;
  realtime ret_fall;
  real wake;

  initial begin
    // Reset into retention
    #0.5 rst_n = 1'b0;
    #2.5 rst_n = 1'b1;

    // Wake, write two words and read them back complementary
    next_edge();
    ret = 1'b0;
    next_edge();
    command(1'b1, 1'b1, 4'h0, Pattern);
    next_edge();
    command(1'b1, 1'b1, 4'hA, Inverse);
    next_edge();
    command(1'b1, 1'b0, 4'h0, 16'h0000);
    timed_read(Pattern, access_first);
    command(1'b1, 1'b0, 4'hA, 16'h0000);
    timed_read(Inverse, access_second);

    // Enter retention and stop the clock
    ret = 1'b1;
    next_edge();
    #(Period / 2 - InputDelay);
    running = 1'b0;
    #(Dwell);
    running = 1'b1;

    // Wake with ret falling 1 ns after an edge, the latest case
    next_edge();
    ret = 1'b0;
    ret_fall = $realtime;
    next_edge();
    command(1'b1, 1'b0, 4'hA, 16'h0000);
    timed_read(Inverse, access_wake);
    wake = last_change - ret_fall;

    // Report
    errors += dut.u_array.rail_shorts + dut.u_array.floating_losses + dut.u_array.early_accesses;
    for (int step = 0; step <= 17; step++)
      for (int rail = 0; rail < 3; rail++)
        $display("leakage %0.1f %0.2f %0.6g", 5.0 * step, 0.67 + 0.03 * rail,
                 dut.u_array.leakage_per_bit(5.0 * step, 0.67 + 0.03 * rail));
    $display("model.access_ns = %0.6g", access_second);
    $display("model.access_equation_ns = %0.6g", dut.u_array.access_time());
    $display("model.se_ns = %0.6g", dut.u_array.se_time());
    $display("model.bl_diff_mv = %0.6g", 1.0e3 * dut.u_array.bitline_differential());
    $display("model.wake_ns = %0.6g", wake);
    $display("model.vddp_settle_ns = %0.6g", dut.u_array.vddp_ready_after_wake());
    $display("model.leak_na = %0.6g", dut.u_array.leakage_per_bit(dut.u_array.temp, dut.u_array.vret));
    $display("model.errors = %0d", errors);
    $finish;
  end

endmodule
