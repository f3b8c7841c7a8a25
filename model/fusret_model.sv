// fusret real-number model

`timescale 1ns / 1ps

// Array, periphery and rails behind fusret_ctrl
// Every parameter is a plusarg written by the model bench from block
// simulations at one corner, so a missing one stops the simulation.
module fusret_array (
    input  logic [3:0]  a,
    input  logic [15:0] d,
    input  logic        clk_acc,
    input  logic        wr,
    input  logic        ha_n,
    input  logic        hr_n,
    input  logic        hp_n,
    input  logic        hp2_n,
    input  logic        iso,
    output logic [15:0] q
);

  localparam int Words = 16;
  localparam int Bits = 16;

  // Corner
  real vdd;             // V
  real vret;            // V
  real temp;            // C

  // Read path
  real t_clock;         // clk to clk_acc, ns
  real t_wordline;      // clk_acc to the selected word line at half swing, ns
  real i_cell;          // cell read current at full word line, uA
  real c_bitline;       // bitline capacitance seen by the differential, fF
  real t_latch;         // se to q at the reference differential, ns
  real tau_latch;       // latch regeneration time constant, ns
  real v_latch;         // reference differential of the latch fit, V
  real t_out;           // q to dout with its load, ns

  // Sense enable from the replica bitline
  real t_wordline_replica;  // clk_acc to rwl at half swing, ns
  real t_rwl_ramp;          // rwl from half to full swing, ns
  real c_replica;           // rbl capacitance from vddp to the trip point, fF
  real v_trip;              // rbl level that puts se at half swing, V
  real replica_cells;       // replica cells on rwl
  real t_se_stage;          // rbl crossing v_trip to se at half swing, ns

  // Leakage a bit in retention, I = i_leak * exp((T - temp) / t_leak + (V - vret) / v_leak)
  real i_leak;          // nA at temp and vret
  real t_leak;          // C for a factor of e
  real v_leak;          // V for a factor of e

  // Headers and rails
  real t_first_finger;  // wake edge to hp_n at half swing, ns
  real t_main_finger;   // wake edge to hp2_n at half swing, ns
  real r_first_finger;  // Ohm
  real r_periphery;     // both fingers on, Ohm
  real c_periphery;     // vddp to ground, pF
  real vddp_settled;    // share of vdd that counts as settled

  function automatic real plusarg(input string name);
    real value;
    if (!$value$plusargs({name, "=%f"}, value))
      $fatal(1, "fusret_array: plusarg %s is missing", name);
    return value;
  endfunction

  initial begin
    vdd                = plusarg("vdd");
    vret               = plusarg("vret");
    temp               = plusarg("temp");
    t_clock            = plusarg("t_clock");
    t_wordline         = plusarg("t_wordline");
    i_cell             = plusarg("i_cell");
    c_bitline          = plusarg("c_bitline");
    t_latch            = plusarg("t_latch");
    tau_latch          = plusarg("tau_latch");
    v_latch            = plusarg("v_latch");
    t_out              = plusarg("t_out");
    t_wordline_replica = plusarg("t_wordline_replica");
    t_rwl_ramp         = plusarg("t_rwl_ramp");
    c_replica          = plusarg("c_replica");
    v_trip             = plusarg("v_trip");
    replica_cells      = plusarg("replica_cells");
    t_se_stage         = plusarg("t_se_stage");
    i_leak             = plusarg("i_leak");
    t_leak             = plusarg("t_leak");
    v_leak             = plusarg("v_leak");
    t_first_finger     = plusarg("t_first_finger");
    t_main_finger      = plusarg("t_main_finger");
    r_first_finger     = plusarg("r_first_finger");
    r_periphery        = plusarg("r_periphery");
    c_periphery        = plusarg("c_periphery");
    vddp_settled       = plusarg("vddp_settled");
  end

  // Read access equations
  // se fires once the replica cells have drawn c_replica * (vdd - v_trip)
  // from rbl. Their current is taken to grow in a straight ramp from nothing
  // at rwl's half swing to replica_cells * i_cell at full swing, because rbl
  // reaches the trip point before rwl has finished rising.
  function automatic real replica_discharge();
    real charge;
    real current;
    charge = c_replica * (vdd - v_trip);
    current = replica_cells * i_cell;
    if (charge / current >= t_rwl_ramp / 2.0)
      return charge / current + t_rwl_ramp / 2.0;
    return $sqrt(2.0 * charge * t_rwl_ramp / current);
  endfunction

  function automatic real se_time();
    return t_wordline_replica + replica_discharge() + t_se_stage;
  endfunction

  // The cell discharges one bitline from the word line's half-swing point
  // until se, and the latch regenerates from that differential.
  function automatic real bitline_differential();
    return i_cell * (se_time() - t_wordline) / c_bitline;
  endfunction

  function automatic real sense_delay(input real differential);
    return t_latch + tau_latch * $ln(v_latch / differential);
  endfunction

  function automatic real access_time();
    return t_clock + se_time() + sense_delay(bitline_differential()) + t_out;
  endfunction

  // Retention leakage equations
  function automatic real leakage_per_bit(input real temperature, input real rail);
    return i_leak * $exp((temperature - temp) / t_leak + (rail - vret) / v_leak);
  endfunction

  function automatic real array_leakage(input real temperature, input real rail);
    return Words * Bits * leakage_per_bit(temperature, rail);
  endfunction

  // Periphery rail after a wake
  // The first finger charges vddp from 0 V until the main fingers close,
  // then the whole header finishes the exponential.
  function automatic real vddp_ready_after_wake();
    real first_time;
    real level;
    real remaining;
    first_time = t_main_finger - t_first_finger;
    level = 1.0 - $exp(-first_time / (r_first_finger * c_periphery * 1e-3));
    if (level >= vddp_settled)
      return t_first_finger - r_first_finger * c_periphery * 1e-3 * $ln(1.0 - vddp_settled);
    remaining = r_periphery * c_periphery * 1e-3 * $ln((1.0 - level) / (1.0 - vddp_settled));
    return t_main_finger + remaining;
  endfunction

  // Array state
  logic [Bits-1:0] memory [Words];
  realtime periphery_ready;
  realtime floating_since;
  int rail_shorts = 0;
  int floating_losses = 0;
  int early_accesses = 0;

  initial begin
    for (int word = 0; word < Words; word++) memory[word] = 'x;
    q = '0;
    periphery_ready = 0.0;
    floating_since = -1.0;
  end

  // Array rail
  // vdd and vret on the array rail together are a short through 1 kOhm, and
  // a rail with neither header on loses the pattern once it has floated for
  // longer than the header handover allows.
  localparam realtime FloatingLimit = 100.0;

  always @(ha_n or hr_n) begin
    if (ha_n === 1'b0 && hr_n === 1'b0) begin
      rail_shorts++;
      $display("%t fusret_array: vdd and vret headers on together", $realtime);
    end
    if (ha_n === 1'b1 && hr_n === 1'b1) begin
      if (floating_since < 0.0) floating_since = $realtime;
    end else begin
      if (floating_since >= 0.0 && $realtime - floating_since > FloatingLimit) begin
        floating_losses++;
        for (int word = 0; word < Words; word++) memory[word] = 'x;
        $display("%t fusret_array: array rail floated %0.1f ns, pattern lost",
                 $realtime, $realtime - floating_since);
      end
      floating_since = -1.0;
    end
  end

  // Periphery rail
  always @(negedge hp_n) periphery_ready = $realtime + vddp_ready_after_wake();
  always @(posedge hp_n) periphery_ready = 1.0e12;

  // Sense latches held in reset by iso
  always @(iso) if (iso !== 1'b0) q <= '0;

  // Access on clk_acc
  // One access ends well inside a period, so the block is never re-entered.
  logic [3:0]      address;
  logic [Bits-1:0] data;
  logic            write;
  realtime         start;

  // The registered address, data and wr are sampled once clk_acc has
  // reached the timing block, because fusret_ctrl's cells carry no delay
  // here and change in the same time step as clk_acc.
  always @(posedge clk_acc) begin
    start = $realtime;
    #(t_clock);
    address = a;
    data = d;
    write = wr;

    // The settling time assumes that the main fingers close, so an access
    // with hp2_n off is early whatever the time.
    if ($realtime < periphery_ready || hp2_n !== 1'b0) begin
      early_accesses++;
      $display("%t fusret_array: access before vddp settled", $realtime);
    end

    if (write === 1'b1) begin
      // The cell flips once its word line is up.
      #(t_wordline);
      if (start + t_clock < periphery_ready || hp2_n !== 1'b0 || $isunknown(address)) begin
        if ($isunknown(address)) for (int word = 0; word < Words; word++) memory[word] = 'x;
        else memory[address] = 'x;
      end else begin
        memory[address] = data;
      end
    end else if (write === 1'b0) begin
      #(access_time() - t_out - t_clock);
      if (iso === 1'b0) begin
        if (start + t_clock < periphery_ready || hp2_n !== 1'b0 || $isunknown(address)) q <= 'x;
        else q <= memory[address];
      end
    end else begin
      for (int word = 0; word < Words; word++) memory[word] = 'x;
      q <= 'x;
    end
  end

endmodule

// Macro model behind fusret's ports
module fusret_model (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        ce,
    input  logic        we,
    input  logic        ret,
    input  logic [3:0]  addr,
    input  logic [15:0] din,
    output logic [15:0] dout,
    output logic        ready
);

  logic [3:0]  a;
  logic [15:0] d;
  logic [15:0] q;
  logic        clk_acc;
  logic        wr;
  logic        ha_n;
  logic        hr_n;
  logic        hp_n;
  logic        hp2_n;
  logic        iso;
  logic [15:0] dout_gate;

  fusret_ctrl u_ctrl (
      .clk, .rst_n, .ce, .we, .ret, .addr, .din, .q,
      .a, .d, .clk_acc, .wr, .ha_n, .hr_n, .hp_n, .hp2_n, .iso, .ready,
      .dout(dout_gate)
  );

  fusret_array u_array (
      .a, .d, .clk_acc, .wr, .ha_n, .hr_n, .hp_n, .hp2_n, .iso, .q
  );

  // Delay dout by the isolation gate and its load
  // The kit cells in fusret_ctrl carry no delay in this simulation, so the
  // gate's characterised delay is applied here.
  always @(dout_gate) dout <= #(u_array.t_out) dout_gate;

endmodule
