// fusret reset testbench

`timescale 1ns / 1ps

module logic_reset_tb;

  localparam realtime Period = 20.0;
  localparam int Outputs = 17;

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

  always #(Period / 2) clk = ~clk;

  // Sample every output bit each nanosecond
  // Samples fall half-way between whole nanoseconds, so they never share a
  // time step with a clock edge.
  logic [Outputs-1:0] outputs;
  logic [Outputs-1:0] unknown = '0;
  bit                 sampling = 1'b0;
  int                 samples = 0;

  assign outputs = {ready, dout};

  function automatic string output_name(input int index);
    if (index == Outputs - 1) return "ready";
    return $sformatf("dout[%0d]", index);
  endfunction

  initial begin
    #0.5;
    forever begin
      if (sampling) begin
        samples++;
        for (int index = 0; index < Outputs; index++) begin
          if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1 && !unknown[index]) begin
            unknown[index] = 1'b1;
            $display("%9.1f ns  FAIL  %s is %b", $realtime, output_name(index), outputs[index]);
          end
        end
      end
      #1;
    end
  end

  function automatic int unknown_count();
    int count = 0;
    for (int index = 0; index < Outputs; index++) count += unknown[index];
    return count;
  endfunction

  // Report one phase
  task automatic phase_end(input string phase);
    $display("%9.1f ns  %s  %s: %0d samples, ready %b, dout %h, %0d output bits unknown so far",
             $realtime, unknown_count() == 0 ? "ok  " : "FAIL", phase, samples, ready, dout,
             unknown_count());
  endtask

  initial begin
    $display("fusret reset test");

    // Assert reset from an unknown start
    // rst_n falls 1.5 ns into the run, before the first rising edge at 10 ns,
    // and sampling starts 5 ns later.
    #1.5 rst_n = 1'b0;
    #4.5 sampling = 1'b1;
    repeat (4) @(posedge clk);
    phase_end("reset held, clock running, ret high");

    // Release reset with ret high
    #1 rst_n = 1'b1;
    repeat (4) @(posedge clk);
    phase_end("reset released, ret high");

    // Wake without an access
    #1 ret = 1'b0;
    repeat (4) @(posedge clk);
    #5;
    phase_end("ret low, no access");

    sampling = 1'b0;
    $display("logic.unknown_outputs = %0d", unknown_count());
    $finish(0);
  end

  // Limit the run
  initial begin
    #10000;
    $display("%9.1f ns  FAIL  run limit reached", $realtime);
    $display("logic.unknown_outputs = %0d", Outputs);
    $finish(0);
  end

endmodule
