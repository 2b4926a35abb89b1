// stiloop_cal: power-up trim search of Stiloop (architecture, section 4). One clock (the
// modulator's, 256 kHz), asynchronous active-low reset.
//
// After rst_n: mod_rst high and emit_en low for 4 cycles (the modulator's reset), then a
// successive-approximation search of an offset-binary register ob[4:0], MSB first, with the
// emitter off. trim = {~ob[4], ob[3:0]}: two's complement, as the IP's trim port (t4 weighs -16
// units); ob = 16 is code 0, and the trim in nA rises with ob.
//
// Sign: bs = 1 removes a packet (y = +1), so a positive net input current (offset plus trim)
// gives more ones than zeros; a positive trim code adds positive current. More than half ones
// plus half an LSB: the trial trim is too positive, clear its bit.
//
// Each bit: 16 cycles of settling at the trial code, then the ones of bs counted over 448 cycles.
//   ones = N/2 (1 + I/I_FS) - dx1/2     (N = 448; dx1 = INT1's change over the window, packets)
//   A window of N misreads by (x1 span)/N of full scale: 2.3 packets / 448 x 90 nA = 0.46 nA,
//   so every bit, the MSB too, gets the full window (a binary search never revisits a bit).
//   1 LSB = C_u dV_trim / (C_dac V_ref) = 1/90 of I_FS at every capacitor corner (both scale),
//   so the threshold in counts holds at every corner:
//   half an LSB = N/2 x 0.5/90 = 1.24 counts above N/2 = 224 -> read "above" for ones > 225.
//   One count is 0.40 nA; the boundary sits near 225.5 counts, +0.6 nA, 0.1 nA past half an LSB.
//   The search ends with the net current in about (-0.4, +0.6] nA, plus the window's 0.46 nA.
// Time: 4 + 5 x (16 + 448) = 2,324 cycles; ready rises on the 2,324th clock edge after rst_n
// (limit 2,560). The code is then held, and ready and emit_en stay high until the next reset.
module stiloop_cal (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       bs,        // modulator bitstream, 1 = a packet removed
    output logic [4:0] trim,      // two's complement trim code to INT1
    output logic       ready,     // search done, code held
    output logic       emit_en,   // emitter enable: off during the search
    output logic       mod_rst    // modulator reset, high for the first 4 cycles
);

  localparam int RST_CYC = 4;     // modulator reset (architecture, section 2)
  localparam int SETTLE  = 16;    // cycles at the trial code before counting
  localparam int WIN     = 448;   // counting window, 0.46 nA misread at most
  localparam int SLOT    = SETTLE + WIN;
  localparam int THR     = 225;   // N/2 + 1.24 counts (half an LSB), rounded down

  localparam logic [1:0] S_RST = 2'd0, S_SRCH = 2'd1, S_HOLD = 2'd2;

  logic [1:0] st;
  logic [8:0] cnt;                // cycle in the reset or in the bit's slot, 0..463
  logic [8:0] ones;               // ones counted so far in the window, 0..448
  logic [4:0] ob;                 // offset-binary code, 16 = zero trim
  logic [4:0] sel;                // one-hot: the bit under trial

  wire       last  = (cnt == 9'(SLOT - 1));
  wire       count = (cnt >= 9'(SETTLE));
  wire [8:0] ones_n = ones + {8'd0, bs};   // this cycle's bit included, at most 448
  wire       above = (ones_n > 9'(THR)); // net current above +1/2 LSB

  assign trim = {~ob[4], ob[3:0]};

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      st      <= S_RST;
      cnt     <= 9'd0;
      ones    <= 9'd0;
      ob      <= 5'b10000;          // MSB trial: zero trim
      sel     <= 5'b10000;
      mod_rst <= 1'b1;
      ready   <= 1'b0;
      emit_en <= 1'b0;
    end else begin
      case (st)
        S_RST: begin
          if (cnt == 9'(RST_CYC - 1)) begin
            st      <= S_SRCH;
            cnt     <= 9'd0;
            mod_rst <= 1'b0;
          end else begin
            cnt <= cnt + 9'd1;
          end
        end
        S_SRCH: begin
          if (last) begin
            // decide the bit under trial, set the next one for its trial
            ob   <= (above ? (ob & ~sel) : ob) | (sel >> 1);
            sel  <= sel >> 1;
            cnt  <= 9'd0;
            ones <= 9'd0;
            if (sel[0]) begin
              st      <= S_HOLD;
              ready   <= 1'b1;
              emit_en <= 1'b1;
            end
          end else begin
            cnt  <= cnt + 9'd1;
            ones <= count ? ones_n : 9'd0;
          end
        end
        default: begin              // S_HOLD: code held until the next reset
          st <= S_HOLD;
        end
      endcase
    end
  end

endmodule
