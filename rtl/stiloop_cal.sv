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
// Each slot: 16 cycles of settling at the code, then a window of 400 cycles whose ones are
// counted with triangular weights (a sinc^2 count; design review N6): the window's j-th bit
// weighs w_j = min(j + 1, 400 - j), 1..200, 200..1. A plain count of N ones misreads the net
// current by INT1's change over the window, (x1_end - x1_start) / N of full scale (up to 2.3
// packets / 448 x 90 nA = 0.46 nA); with these weights INT1's state enters only through the
// difference of its averages over the two halves, a few hundredths of a nA.
//   A = sum w_j b_j,  A - W_HALF = W_HALF I / I_FS,  W_HALF = 200 x 201 / 2 = 20,100
//   1 LSB = C_u dV_trim / (C_dac V_ref) = 1/90 of I_FS at every capacitor corner (both scale),
//   so half an LSB is W_HALF / 180 = 111.7 counts at every corner: "above" for A > 20,211.
// Slots 1-5: the successive-approximation bits, MSB first; a trial bit is cleared when its
// window reads above half an LSB. Slot 6: the final +/-1 code comparison. The LSB's trial code
// t and its neighbour on the side that t's reading points to (t - 1 when t read above zero,
// else t + 1; t = 31 has none above and is read again): of the lower and the higher code, the
// one whose reading lies nearer zero is held, which for readings that rise with the code is
// the lower when the two readings' sum is above zero (A_t + A_f > 2 W_HALF) and the higher
// when it is below; a tie keeps the search's own result. It mends what a binary search cannot
// undo: a wrong decision near the final code, and a step that is not one LSB (the trim's
// carries), the threshold then being the two readings' midpoint.
// Time: 4 + 6 x (16 + 400) = 2,500 cycles; ready rises on the 2,500th clock edge after rst_n
// (limit 2,560). The code is then held, and ready and emit_en stay high until the next reset.
// model/search.py is the same search cycle by cycle in Python (the controller's bench checks
// every cycle's trim word against it).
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
  localparam int SETTLE  = 16;    // cycles at a code before its window
  localparam int WIN     = 400;   // window: six slots fit the 2,560 cycles
  localparam int HALF    = WIN / 2;
  localparam int SLOT    = SETTLE + WIN;
  localparam int W_HALF  = HALF * (HALF + 1) / 2;   // 20,100: half the window's total weight
  localparam int THR     = W_HALF + 111;            // half an LSB above balance (111.7 counts)

  localparam logic [1:0] S_RST = 2'd0, S_SRCH = 2'd1, S_FIN = 2'd2, S_HOLD = 2'd3;

  logic [1:0]  st;
  logic [8:0]  cnt;               // cycle in the reset or in the slot, 0..415
  logic [15:0] acc;               // weighted count so far in the window, 0..40,200
  logic [4:0]  ob;                // offset-binary code, 16 = zero trim
  logic [4:0]  sel;               // one-hot: the bit under trial
  logic [4:0]  tc;                // the LSB's trial code t, during the final slot
  logic [15:0] acc_t;             // t's weighted count
  logic        down;              // slot 6 reads t - 1 (else t + 1, or t again at 31)
  logic        t_cleared;         // the search cleared t's LSB: its result is t - 1

  wire        last  = (cnt == 9'(SLOT - 1));
  wire        count = (cnt >= 9'(SETTLE));
  wire [8:0]  j     = cnt - 9'(SETTLE);                       // bit of the window, if count
  wire [7:0]  w     = (j < 9'(HALF)) ? 8'(j + 9'd1) : 8'(9'(WIN) - j);
  wire [15:0] acc_n = acc + (bs ? {8'd0, w} : 16'd0);         // this cycle's bit included
  wire        above = (acc_n > 16'(THR));                     // net current above +1/2 LSB
  wire        pos   = (acc_n > 16'(W_HALF));                  // net current above zero
  wire [16:0] sum_n = {1'b0, acc_t} + {1'b0, acc_n};           // A_t + A_f, in slot 6
  wire        mid_pos = (sum_n > 17'(2 * W_HALF));            // the midpoint above zero
  wire        mid_neg = (sum_n < 17'(2 * W_HALF));

  assign trim = {~ob[4], ob[3:0]};

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      st        <= S_RST;
      cnt       <= 9'd0;
      acc       <= 16'd0;
      ob        <= 5'b10000;        // MSB trial: zero trim
      sel       <= 5'b10000;
      tc        <= 5'd0;
      acc_t     <= 16'd0;
      down      <= 1'b0;
      t_cleared <= 1'b0;
      mod_rst   <= 1'b1;
      ready     <= 1'b0;
      emit_en   <= 1'b0;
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
            cnt <= 9'd0;
            acc <= 16'd0;
            if (!sel[0]) begin
              // decide the bit under trial, set the next one for its trial
              ob  <= (above ? (ob & ~sel) : ob) | (sel >> 1);
              sel <= sel >> 1;
            end else begin
              // the LSB's trial t = ob: keep its reading, read its neighbour in slot 6
              st        <= S_FIN;
              tc        <= ob;
              acc_t     <= acc_n;
              down      <= pos;
              t_cleared <= above;
              if (pos) ob <= ob & 5'b11110;              // t - 1 (t is odd)
              else if (ob != 5'b11111) ob <= ob + 5'd1;  // t + 1
            end
          end else begin
            cnt <= cnt + 9'd1;
            acc <= count ? acc_n : 16'd0;
          end
        end
        S_FIN: begin
          if (last) begin
            // the lower of the two codes when their readings' midpoint is above zero, the
            // higher when below; a tie keeps the search's result (ob = t - 1 if cleared)
            if (mid_pos)      ob <= down ? ob : tc;
            else if (mid_neg) ob <= down ? tc : ob;
            else              ob <= t_cleared ? ob : tc;
            st      <= S_HOLD;
            cnt     <= 9'd0;
            acc     <= 16'd0;
            ready   <= 1'b1;
            emit_en <= 1'b1;
          end else begin
            cnt <= cnt + 9'd1;
            acc <= count ? acc_n : 16'd0;
          end
        end
        default: begin              // S_HOLD: code held until the next reset
          st <= S_HOLD;
        end
      endcase
    end
  end

endmodule
