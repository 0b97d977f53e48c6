//------------------------------------------------------------------------------
// model_harness.sv    Conversions of the ricsar model for the benches
//------------------------------------------------------------------------------
`timescale 1ns / 1ps

// Inputs come either as one DC value a conversion (+vin_file=FILE) or as a
// sine (+sine_amplitude, +sine_offset, +sine_cycles, +conversions), and the
// codes go to +codes_file=FILE, one a line. +trim=N sets the trim pins.

module model_harness;

  localparam real PERIOD = 200.0;
  localparam real SINE_STEP = 1.0;

  real              vin = 0.9;
  logic             clk = 1'b0;
  logic             rst_n;
  logic             start = 1'b1;
  logic             pd = 1'b0;
  logic signed [6:0] trim = '0;
  logic [7:0]       code;
  logic             done;

  ricsar_model dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  //----------------------------------------------------------------------------
  // Options
  //----------------------------------------------------------------------------
  string codes_path, vin_path;
  real   inputs [$];
  real   amplitude, offset, cycles;
  int    conversions, trim_value, codes_file;
  bit    sine;

  task automatic read_inputs(string path);
    int  file;
    real value;
    string line;
    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "harness: cannot open %s", path);
    while ($fgets(line, file))
      if ($sscanf(line, "%f", value) == 1)
        inputs.push_back(value);
      else if (line != "\n")
        $fatal(1, "harness: cannot read '%s' in %s", line, path);
    $fclose(file);
    if (inputs.size() == 0)
      $fatal(1, "harness: %s holds no input", path);
  endtask

  initial begin
    if (!$value$plusargs("codes_file=%s", codes_path))
      $fatal(1, "harness: no +codes_file=FILE");
    if (!$value$plusargs("trim=%d", trim_value))
      trim_value = 0;
    if (trim_value < -64 || trim_value > 63)
      $fatal(1, "harness: trim code %0d is outside -64 to 63", trim_value);
    trim = trim_value[6:0];

    if ($value$plusargs("vin_file=%s", vin_path)) begin
      read_inputs(vin_path);
      conversions = inputs.size();
      sine = 0;
    end else if ($value$plusargs("sine_amplitude=%f", amplitude) && $value$plusargs("sine_offset=%f", offset)
                 && $value$plusargs("sine_cycles=%f", cycles) && $value$plusargs("conversions=%d", conversions)) begin
      sine = 1;
    end else
      $fatal(1, "harness: give +vin_file=FILE or the four sine options");

    codes_file = $fopen(codes_path, "w");
    if (codes_file == 0)
      $fatal(1, "harness: cannot write %s", codes_path);
  end

  //----------------------------------------------------------------------------
  // Stimulus
  //----------------------------------------------------------------------------
  // Reset releases between edges; start stays high, so conversions follow
  // back to back and the first one tracks from the third rising edge
  initial begin
    rst_n = 1'b0;
    #(1.25 * PERIOD) rst_n = 1'b1;
  end

  int taken = 0;

  initial begin
    #1;
    if (!sine)
      vin = inputs[0];
  end

  always @(posedge done) begin
    #0;
    if (!sine && taken + 1 < conversions)
      vin = inputs[taken + 1];
  end

  // The sine is followed in steps only while the model tracks, where it reads vin
  real frequency;

  initial begin
    #1;
    if (sine) begin
      frequency = cycles / conversions / (10 * PERIOD);
      forever begin
        vin = offset + amplitude * $sin(2 * 3.141592653589793 * frequency * $realtime);
        if (dut.trk)
          #(SINE_STEP);
        else
          @(posedge dut.trk);
      end
    end
  end

  //----------------------------------------------------------------------------
  // Codes
  //----------------------------------------------------------------------------
  // code holds for the whole next conversion, so it is read as done falls
  always @(negedge done) if (rst_n) begin
    $fdisplay(codes_file, "%0d", code);
    taken++;
    if (taken == conversions) begin
      $fclose(codes_file);
      $finish;
    end
  end

endmodule
