//------------------------------------------------------------------------------
// ricsar_model.sv    Real-number model of ricsar around its controller
//------------------------------------------------------------------------------
`timescale 1ns / 1ps

// The analog blocks are written as their equations, with parameters that the
// model bench measures on the transistors and writes to a file of
// 'name value' lines (plusarg +model_parameters=FILE). +model_seed=N seeds the
// kT/C and comparator noise. A missing file, a missing or unknown name or a
// value that does not read as a number stops the simulation.

module ricsar_model (
  input  real              vin,
  input  logic             clk,
  input  logic             rst_n,
  input  logic             start,
  input  logic             pd,
  input  logic signed [6:0] trim,
  output logic [7:0]       code,
  output logic             done
);

  localparam real BOLTZMANN = 1.380649e-23;
  localparam int  RON_POINTS = 11;

  //----------------------------------------------------------------------------
  // Parameters
  //----------------------------------------------------------------------------
  real vrefh, vrefl, vcm;
  real rsrc, rtop;
  real ron [RON_POINTS];              // sampling array, vrefl to vrefh in tenths
  real cbit [9];                      // bits 0 to 7, then the dummy
  real cp;
  real temp_k;
  real vos0, idgm, trim_a;
  real noise_rms;
  real kick_high, kick_low;
  real leak;

  localparam int NAMED = 14;
  localparam int COUNT = NAMED + 9 + RON_POINTS;

  string names [COUNT];
  real   values [COUNT];
  bit    seen [COUNT];

  initial begin
    names[0]  = "vrefh";
    names[1]  = "vrefl";
    names[2]  = "vcm";
    names[3]  = "rsrc";
    names[4]  = "rtop";
    names[5]  = "cp";
    names[6]  = "temp_k";
    names[7]  = "vos0";
    names[8]  = "idgm";
    names[9]  = "trim_a";
    names[10] = "noise_rms";
    names[11] = "kick_high";
    names[12] = "kick_low";
    names[13] = "leak";
    for (int index = 0; index < 8; index++)
      names[NAMED + index] = $sformatf("c%0d", index);
    names[NAMED + 8] = "cd";
    for (int point = 0; point < RON_POINTS; point++)
      names[NAMED + 9 + point] = $sformatf("ron_%02d", point);
  end

  function automatic int position(string name);
    for (int index = 0; index < COUNT; index++)
      if (names[index] == name)
        return index;
    return -1;
  endfunction

  task automatic read_parameters;
    string path, name, line;
    real   value;
    int    file, fields, index;

    if (!$value$plusargs("model_parameters=%s", path))
      $fatal(1, "model parameters: no +model_parameters=FILE");
    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "model parameters: cannot open %s", path);

    while ($fgets(line, file)) begin
      if (line.len() == 0 || line[0] == "#" || line[0] == "\n")
        continue;
      fields = $sscanf(line, "%s %f", name, value);
      if (fields != 2)
        $fatal(1, "model parameters: cannot read '%s' in %s", line, path);
      index = position(name);
      if (index < 0)
        $fatal(1, "model parameters: unknown name %s in %s", name, path);
      if (seen[index])
        $fatal(1, "model parameters: %s is given twice in %s", name, path);
      seen[index]   = 1;
      values[index] = value;
    end
    $fclose(file);

    foreach (names[index])
      if (!seen[index])
        $fatal(1, "model parameters: %s is missing from %s", names[index], path);

    vrefh     = values[0];
    vrefl     = values[1];
    vcm       = values[2];
    rsrc      = values[3];
    rtop      = values[4];
    cp        = values[5];
    temp_k    = values[6];
    vos0      = values[7];
    idgm      = values[8];
    trim_a    = values[9];
    noise_rms = values[10];
    kick_high = values[11];
    kick_low  = values[12];
    leak      = values[13];
    for (int index = 0; index < 9; index++)
      cbit[index] = values[NAMED + index];
    for (int point = 0; point < RON_POINTS; point++)
      ron[point] = values[NAMED + 9 + point];
  endtask

  int seed_ktc, seed_noise;

  initial begin
    int seed;
    #0;
    read_parameters();
    if (!$value$plusargs("model_seed=%d", seed))
      seed = 1;
    seed_ktc   = seed;
    seed_noise = seed ^ 32'h5a5a_0f0f;
  end

  //----------------------------------------------------------------------------
  // Controller
  //----------------------------------------------------------------------------
  logic       cmp = 1'b0;
  logic       trk, smp, sleep, drv_en, cmp_clk;
  logic [7:0] dac;

  sar_ctrl controller (.*);

  //----------------------------------------------------------------------------
  // Tracking
  //----------------------------------------------------------------------------
  // dvb/dt = (vin - vb) / ((Rsrc + Ron(vin) + Rtop) Ctot) while the sampling
  // switches are closed, with vin held between its events, so each step is an
  // exact exponential. With them open the bottom plates hold.

  function automatic real ctot();
    real sum = 0;
    foreach (cbit[index])
      sum += cbit[index];
    return sum;
  endfunction

  function automatic real ron_at(real volts);
    real position = (volts - vrefl) / (vrefh - vrefl) * (RON_POINTS - 1);
    int  low;
    if (position <= 0)
      return ron[0];
    if (position >= RON_POINTS - 1)
      return ron[RON_POINTS - 1];
    low = int'($floor(position));
    return ron[low] + (position - low) * (ron[low + 1] - ron[low]);
  endfunction

  real     vb = 0.9;
  real     vin_held = 0.9;
  realtime moved = 0;

  function automatic void advance();
    real tau;
    if ($realtime == moved)
      return;
    tau   = (rsrc + ron_at(vin_held) + rtop) * ctot();
    vb    = vin_held + (vb - vin_held) * $exp(-($realtime - moved) * 1e-9 / tau);
    moved = $realtime;
  endfunction

  // smp and trk fall in the same time step, in either order, so the plates'
  // own state says whether they were tracking
  bit plates_tracking = 1'b0;

  always @(posedge smp) begin
    moved           = $realtime;
    plates_tracking = 1'b1;
  end

  always @(negedge smp) begin
    advance();
    plates_tracking = 1'b0;
  end

  always @(vin) begin
    if (plates_tracking)
      advance();
    vin_held = vin;
  end

  //----------------------------------------------------------------------------
  // Sampling
  //----------------------------------------------------------------------------
  // The top switch opens on trk's falling edge and freezes the charge, with
  // kT/C noise sqrt(kT / Ctot) on it

  real     vsampled = 0.9;
  real     kick = 0;
  realtime sampled = 0;

  always @(negedge trk) begin
    if (plates_tracking)
      advance();
    vsampled = vb + $sqrt(BOLTZMANN * temp_k / ctot()) * $dist_normal(seed_ktc, 0, 1_000_000) * 1.0e-6;
    kick     = 0;
    sampled  = $realtime;
  end

  //----------------------------------------------------------------------------
  // CDAC
  //----------------------------------------------------------------------------
  // vtop = vcm + sum_k (Vk - vb) C_k / (Ctot + Cp) + kick residual + leakage
  // The dummy's bottom plate sits on vrefl through the conversion.
  //
  // The kick residual is that of the last decision only, not a sum. vtop's
  // charge is conserved, so the comparator moves it only through its own node
  // voltages, which return to the same state before every edge after the first.

  function automatic real vtop();
    real charge = 0;
    for (int bit_index = 0; bit_index < 9; bit_index++) begin
      real plate = (bit_index < 8 && dac[bit_index]) ? vrefh : vrefl;
      charge += (plate - vsampled) * cbit[bit_index];
    end
    return vcm + charge / (ctot() + cp) + kick + leak * ($realtime - sampled) * 1e-9;
  endfunction

  //----------------------------------------------------------------------------
  // Comparator and trim
  //----------------------------------------------------------------------------
  // Vos(code) = Vos(0) - 2 (Id/gm) (artanh x(code) - artanh x(0)),
  // x(code) = (2 code + 1) a
  // cmp = (vcm - vtop - Vos(code) + n) > 0, n gaussian

  function automatic real offset(int code_value);
    return vos0 - 2 * idgm * ($atanh((2 * code_value + 1) * trim_a) - $atanh(trim_a));
  endfunction

  real vtop_seen, vos_seen;

  logic decision;

  // With its bias off the comparator never resolves, and its output latch
  // holds the last decision
  always @(posedge cmp_clk) if (!sleep) begin
    vtop_seen = vtop();
    vos_seen  = offset(trim);
    decision  = (vcm - vtop_seen - vos_seen + noise_rms * $dist_normal(seed_noise, 0, 1_000_000) * 1.0e-6) > 0;
    kick      = decision ? kick_high : kick_low;
    cmp      <= decision;
  end

endmodule
