// Reset test of the calibration controller (Icarus): every output known from the reset on.
// Inputs start unknown, as at power-up; rst_n then goes low with the clock running, and from
// that edge on clk, rst_n and bs are driven with known values only (bs from a 16-bit LFSR, so
// the search takes both decisions). Each output bit is sampled at every falling edge through
// reset, the search and 300 cycles after ready, and again through a second reset in the middle
// of a search. Prints unknown_outputs = the number of output bits (of trim[4:0], ready, emit_en,
// mod_rst) seen x or z at any sample, and samples = the samples taken.
`timescale 1ns / 1ps
module stiloop_cal_reset_tb;
  logic clk = 1'b0;
  logic rst_n = 1'bx;
  logic bs = 1'bx;
  wire [4:0] trim;
  wire ready, emit_en, mod_rst;

  stiloop_cal dut (.clk(clk), .rst_n(rst_n), .bs(bs), .trim(trim), .ready(ready),
                   .emit_en(emit_en), .mod_rst(mod_rst));

  always #1953 clk = ~clk;      // 256 kHz

  wire [7:0] outs = {trim, ready, emit_en, mod_rst};
  logic [7:0] seen_unknown = 8'd0;
  logic checking = 1'b0;
  integer samples = 0;
  integer ready_seen = 0;
  logic [15:0] lfsr = 16'hACE1;

  always @(negedge clk) if (checking) begin
    samples = samples + 1;
    for (int i = 0; i < 8; i++)
      if (outs[i] !== 1'b0 && outs[i] !== 1'b1) seen_unknown[i] = 1'b1;
    if (ready === 1'b1) ready_seen = ready_seen + 1;
  end

  // known bs once the reset has begun: the LFSR's bit each cycle, changed after the falling edge
  always @(negedge clk) if (checking) begin
    lfsr = {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
    bs = lfsr[0];
  end

  integer n;
  initial begin
    repeat (3) @(negedge clk);  // power-up: inputs unknown
    rst_n = 1'b0;
    bs = 1'b0;
    @(posedge clk);
    checking = 1'b1;            // from the reset's first edge on
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    repeat (2500 + 300) @(negedge clk);   // ready rises in cycle 2,500 (model/search.py READY)
    // a reset in the middle of a search
    rst_n = 1'b0;
    repeat (2) @(negedge clk);
    rst_n = 1'b1;
    repeat (1200) @(negedge clk);
    n = 0;
    for (int i = 0; i < 8; i++) n = n + seen_unknown[i];
    $display("samples = %0d", samples);
    $display("ready_samples = %0d", ready_seen);
    $display("unknown_outputs = %0d", n);
    $finish;
  end
endmodule
