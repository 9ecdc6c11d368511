`timescale 1ns / 1ps

module sinc3_tb;

  localparam real Period = 195.3125;
  localparam real Settle = 20.0;
  localparam int Ratio = 64;
  localparam int Taps = 3 * (Ratio - 1) + 1;
  localparam int Latency = 3;
  localparam int FirstValid = 4 * Ratio;
  localparam int ToneBin = 103;
  localparam int Record = 65536;
  localparam real Amplitude = 0.5;
  localparam int MaxClocks = 40000;
  localparam int MaxReported = 10;

  typedef enum int {FromModel, ForcedOnes, ForcedZeros} source_t;

  logic clk = 1'b0;
  logic rst = 1'b1;
  logic rst_n = 1'b0;
  logic bit_line = 1'b0;
  real u = 0.0;
  source_t source = FromModel;

  logic dout;
  real x1, x2;
  logic [15:0] data_out;
  logic data_valid;

  felspar_mod modulator (.clk(clk), .rst(rst), .u(u), .dout(dout), .x1(x1), .x2(x2));
  felspar_sinc3 dut (.clk(clk), .rst_n(rst_n), .bit_in(bit_line), .data_out(data_out),
                     .data_valid(data_valid));

  always #(Period / 2.0) clk = ~clk;

  // reference impulse response, three boxcars of 64 convolved
  int response [Taps];
  int boxcar [Ratio];
  int pair [2 * Ratio - 1];

  initial begin
    for (int k = 0; k < Ratio; k++) boxcar[k] = 1;
    for (int k = 0; k < 2 * Ratio - 1; k++) pair[k] = 0;
    for (int i = 0; i < Ratio; i++)
      for (int j = 0; j < Ratio; j++) pair[i + j] += boxcar[i] * boxcar[j];
    for (int k = 0; k < Taps; k++) response[k] = 0;
    for (int i = 0; i < 2 * Ratio - 1; i++)
      for (int j = 0; j < Ratio; j++) response[i + j] += pair[i] * boxcar[j];
  end

  // bit history as sampled by the decimator
  int clocks = 0;
  int released_at = 0;
  int history [MaxClocks + 1];
  source_t origin [MaxClocks + 1];

  always @(posedge clk) begin
    clocks = clocks + 1;
    if (clocks > MaxClocks) begin
      $display("error: bench ran past %0d clocks", MaxClocks);
      $fatal(1);
    end
    history[clocks] = bit_line ? 1 : -1;
    origin[clocks] = source;
    if (!rst_n) released_at = clocks;
  end

  // checks, half a clock after each edge
  int failures = 0;
  int checked_words = 0;
  int full_scale_high = 0;
  int full_scale_low = 0;
  int sine_words = 0;
  int sine_peak = -40000;
  int sine_trough = 40000;

  function automatic int expected_word(int at_clock);
    int sum = 0;
    int word;
    for (int k = 0; k < Taps; k++) sum += response[k] * history[at_clock - Latency - k];
    word = sum >>> 3;
    return (word > 32767) ? 32767 : word;
  endfunction

  function automatic logic window_from(int at_clock, source_t kind);
    for (int k = 0; k < Taps; k++)
      if (origin[at_clock - Latency - k] != kind) return 1'b0;
    return 1'b1;
  endfunction

  task automatic fail(string what);
    failures++;
    if (failures <= MaxReported) $display("fail at clock %0d: %s", clocks, what);
  endtask

  always @(negedge clk) begin
    int since;
    int expected;
    int word;
    logic due;

    since = clocks - released_at;
    due = rst_n && since >= FirstValid && since % Ratio == 0;

    if ($isunknown(data_valid)) fail("data_valid unknown");
    else if (data_valid && !due) fail($sformatf("data_valid high %0d clocks after reset", since));
    else if (!data_valid && due) fail($sformatf("no data_valid %0d clocks after reset", since));

    if (data_valid && due) begin
      checked_words++;
      word = int'($signed(data_out));
      expected = expected_word(clocks);
      if ($isunknown(data_out)) fail("data_out unknown");
      else if (word != expected) fail($sformatf("data_out %0d, expected %0d", word, expected));
      if (window_from(clocks, ForcedOnes) && word == 32767) full_scale_high++;
      if (window_from(clocks, ForcedZeros) && word == -32768) full_scale_low++;
      if (window_from(clocks, FromModel)) begin
        sine_words++;
        if (word > sine_peak) sine_peak = word;
        if (word < sine_trough) sine_trough = word;
      end
    end
  end

  // stimulus, changed a fixed time after each rising edge like the modulator's DOUT
  task automatic step(int count);
    repeat (count) begin
      @(posedge clk);
      #(Settle);
      u = Amplitude * $sin(2.0 * 3.14159265358979 * ToneBin * clocks / Record);
      case (source)
        ForcedOnes: bit_line = 1'b1;
        ForcedZeros: bit_line = 1'b0;
        default: bit_line = dout;
      endcase
    end
  endtask

  task automatic reset_mid_word(logic modulator_too);
    while ((clocks - released_at) % Ratio != 30) step(1);
    rst_n = 1'b0;
    rst = modulator_too;
    step(8);
    rst_n = 1'b1;
    rst = 1'b0;
  endtask

  real droop;
  real expected_peak;

  initial begin
    step(8);
    rst = 1'b0;
    rst_n = 1'b1;

    // -6 dBFS sine from the model
    step(160 * Ratio);

    // both full-scale ends at the decimator's input
    source = ForcedOnes;
    step(40 * Ratio);
    source = ForcedZeros;
    step(40 * Ratio);
    source = FromModel;
    step(40 * Ratio);

    // reset in the middle of a word, the decimator alone and then with the modulator
    reset_mid_word(1'b0);
    step(100 * Ratio);
    reset_mid_word(1'b1);
    step(100 * Ratio + 10);

    // full-scale ends reached and the sine's amplitude through the sinc3 droop
    if (full_scale_high < 30) fail($sformatf("only %0d words at +32767", full_scale_high));
    if (full_scale_low < 30) fail($sformatf("only %0d words at -32768", full_scale_low));
    droop = $sin(3.14159265358979 * Ratio * ToneBin / Record)
          / (Ratio * $sin(3.14159265358979 * ToneBin / Record));
    expected_peak = Amplitude * 32768.0 * droop * droop * droop;
    if (sine_words < 200) fail($sformatf("only %0d sine words", sine_words));
    if (sine_peak < 0.95 * expected_peak || sine_peak > 1.05 * expected_peak)
      fail($sformatf("sine peak %0d against %0.0f", sine_peak, expected_peak));
    if (-sine_trough < 0.95 * expected_peak || -sine_trough > 1.05 * expected_peak)
      fail($sformatf("sine trough %0d against %0.0f", sine_trough, -expected_peak));

    $display("clocks = %0d", clocks);
    $display("sine_peak = %0d", sine_peak);
    $display("sine_trough = %0d", sine_trough);
    $display("expected_peak = %0.1f", expected_peak);
    $display("checked_words = %0d", checked_words);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
