module felspar_sinc3 (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        bit_in,
  output logic [15:0] data_out,
  output logic        data_valid
);

  localparam int Width = 20;

  logic signed [Width-1:0] integrator1, integrator2, integrator3;
  logic signed [Width-1:0] delay1, delay2, delay3;
  logic signed [Width-1:0] comb1, comb2, comb3;
  logic signed [Width-1:0] scaled;
  logic [5:0] phase;
  logic [1:0] words;
  logic decimate;

  // integrators at the modulator rate, each fed from the previous register
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      integrator1 <= '0;
      integrator2 <= '0;
      integrator3 <= '0;
    end else begin
      integrator1 <= integrator1 + (bit_in ? 20'sd1 : -20'sd1);
      integrator2 <= integrator2 + integrator1;
      integrator3 <= integrator3 + integrator2;
    end
  end

  assign decimate = (phase == 6'd63);

  // combs at the output rate, all three in one clock
  assign comb1 = integrator3 - delay1;
  assign comb2 = comb1 - delay2;
  assign comb3 = comb2 - delay3;
  assign scaled = comb3 >>> 3;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase <= '0;
      delay1 <= '0;
      delay2 <= '0;
      delay3 <= '0;
      data_out <= '0;
    end else begin
      phase <= phase + 6'd1;
      if (decimate) begin
        delay1 <= integrator3;
        delay2 <= comb1;
        delay3 <= comb2;
        // only +2^18 / 8 lies outside the word; -2^18 / 8 is exactly -32768
        data_out <= (scaled > 20'sd32767) ? 16'h7fff : scaled[15:0];
      end
    end
  end

  // the first three words after reset are partial sums of the 190-clock response
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      words <= '0;
      data_valid <= 1'b0;
    end else begin
      data_valid <= decimate && (words == 2'd3);
      if (decimate && words != 2'd3) words <= words + 2'd1;
    end
  end

endmodule
