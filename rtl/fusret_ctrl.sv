// fusret sequencer

module fusret_ctrl #(
    parameter int DelayCells = 9
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        ce,
    input  logic        we,
    input  logic        ret,
    input  logic [3:0]  addr,
    input  logic [15:0] din,
    input  logic [15:0] q,
    output logic [3:0]  a,
    output logic [15:0] d,
    output logic        clk_acc,
    output logic        wr,
    output logic        ha_n,
    output logic        hr_n,
    output logic        hp_n,
    output logic        hp2_n,
    output logic        iso,
    output logic        ready,
    output logic [15:0] dout
);

  logic sleep;
  logic isolate;
  logic accept;
  logic write_accept;

  // Register the power request and isolation
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      sleep   <= 1'b1;
      isolate <= 1'b1;
    end else begin
      sleep   <= ret;
      isolate <= ret | sleep;
    end
  end

  assign ready        = ~sleep;
  assign accept       = ce & ~ret & ~sleep;
  assign write_accept = accept & we;

  // Delay the power request
  // Every header gate is a monotonic function of sleep and its delayed copies,
  // so the handover needs no later clock edge and cannot glitch. The cells are
  // instantiated by name because synthesis would otherwise remove them.
  logic [DelayCells:0] first_chain;
  logic [DelayCells:0] second_chain;
  logic sleep_delayed;
  logic sleep_delayed_twice;

  assign first_chain[0]  = sleep;
  assign second_chain[0] = sleep_delayed;

  for (genvar i = 0; i < DelayCells; i++) begin : g_delay
    (* keep *) sg13g2_dlygate4sd3_1 u_first  (.A(first_chain[i]),  .X(first_chain[i+1]));
    (* keep *) sg13g2_dlygate4sd3_1 u_second (.A(second_chain[i]), .X(second_chain[i+1]));
  end

  assign sleep_delayed       = first_chain[DelayCells];
  assign sleep_delayed_twice = second_chain[DelayCells];

  // Decode the header gates
  logic array_off;
  logic retention_off;
  logic periphery_off;
  logic periphery_rest_off;

  (* keep *) sg13g2_or2_2  u_array_logic     (.A(sleep), .B(sleep_delayed), .X(array_off));
  (* keep *) sg13g2_nand2_2 u_retention_logic (.A(sleep), .B(sleep_delayed), .Y(retention_off));
  (* keep *) sg13g2_or2_1  u_periphery_logic (.A(sleep), .B(sleep_delayed), .X(periphery_off));
  (* keep *) sg13g2_or3_2  u_periphery_rest_logic (
      .A(sleep), .B(sleep_delayed), .C(sleep_delayed_twice), .X(periphery_rest_off)
  );

  // Drive the header gates
  (* keep *) sg13g2_buf_16 u_ha_driver  (.A(array_off),          .X(ha_n));
  (* keep *) sg13g2_buf_16 u_hr_driver  (.A(retention_off),      .X(hr_n));
  (* keep *) sg13g2_buf_8  u_hp_driver  (.A(periphery_off),      .X(hp_n));
  (* keep *) sg13g2_buf_16 u_hp2_driver (.A(periphery_rest_off), .X(hp2_n));

  // Gate the access clocks
  logic clk_access;
  logic clk_write;
  logic clk_pulse;

  (* keep *) sg13g2_lgcp_1 u_access_gate (.CLK(clk), .GATE(accept),       .GCLK(clk_access));
  (* keep *) sg13g2_lgcp_1 u_write_gate  (.CLK(clk), .GATE(write_accept), .GCLK(clk_write));
  (* keep *) sg13g2_lgcp_1 u_pulse_gate  (.CLK(clk), .GATE(accept),       .GCLK(clk_pulse));

  // Register the access
  logic [3:0]  address;
  logic [15:0] data;
  logic        write;

  always_ff @(posedge clk_access or negedge rst_n) begin
    if (!rst_n) begin
      address <= '0;
      write   <= 1'b0;
    end else begin
      address <= addr;
      write   <= we;
    end
  end

  always_ff @(posedge clk_write or negedge rst_n) begin
    if (!rst_n) data <= '0;
    else        data <= din;
  end

  // Drive the periphery
  // Hold clk_acc back by one short delay cell, because the registered address
  // must be at a no later than about 0.2 ns after clk_acc rises.
  logic clk_pulse_buffered;

  (* keep *) sg13g2_dlygate4sd1_1 u_clk_acc_stage (.A(clk_pulse), .X(clk_pulse_buffered));
  (* keep *) sg13g2_buf_8 u_clk_acc_driver (.A(clk_pulse_buffered), .X(clk_acc));
  (* keep *) sg13g2_buf_8 u_iso_driver     (.A(isolate),            .X(iso));
  (* keep *) sg13g2_buf_4 u_wr_driver      (.A(write),              .X(wr));

  for (genvar i = 0; i < 4; i++) begin : g_address
    (* keep *) sg13g2_buf_4 u_driver (.A(address[i]), .X(a[i]));
  end

  for (genvar i = 0; i < 16; i++) begin : g_data
    (* keep *) sg13g2_buf_2 u_driver (.A(data[i]), .X(d[i]));
  end

  // Isolate the read data
  // Each bit is gated from the register rather than from the iso port so
  // that the port load does not slow the gates.
  for (genvar i = 0; i < 16; i++) begin : g_dout
    (* keep *) sg13g2_nor2b_2 u_gate (.A(isolate), .B_N(q[i]), .Y(dout[i]));
  end

endmodule
