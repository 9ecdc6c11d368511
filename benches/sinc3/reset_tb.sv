`timescale 1ns / 1ps

module sinc3_reset_tb;

  localparam real Period = 195.3125;
  localparam real Settle = 20.0;
  localparam int PowerUpClocks = 3;
  localparam int ResetClocks = 8;
  localparam int CountedClocks = 1024;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic bit_in = 1'b0;
  logic [15:0] lfsr = 16'hace1;
  wire [15:0] data_out;
  wire data_valid;

  felspar_sinc3 dut (.clk(clk), .rst_n(rst_n), .bit_in(bit_in), .data_out(data_out),
                     .data_valid(data_valid));

  always #(Period / 2.0) clk = ~clk;

  // inputs driven from time zero, the bit from a fixed-seed lfsr
  always @(posedge clk) begin
    #(Settle);
    lfsr = {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
    bit_in = lfsr[0];
  end

  int unknowns = 0;
  int counted = 0;
  logic counting = 1'b0;

  // every output bit that is x or z, half a clock after each edge
  always @(negedge clk) begin
    if (counting) begin
      counted++;
      for (int i = 0; i < 16; i++)
        if (data_out[i] !== 1'b0 && data_out[i] !== 1'b1) unknowns++;
      if (data_valid !== 1'b0 && data_valid !== 1'b1) unknowns++;
    end
  end

  initial begin
    repeat (PowerUpClocks) @(posedge clk);
    #(Settle);
    rst_n = 1'b0;
    @(posedge clk);
    counting = 1'b1;
    repeat (ResetClocks - 1) @(posedge clk);
    #(Settle);
    rst_n = 1'b1;
    repeat (CountedClocks) @(posedge clk);
    @(negedge clk);
    $display("reset_clocks = %0d", counted);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
