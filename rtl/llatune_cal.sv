`timescale 1ns/1ps
// llatune_cal: start-up offset trim of the llatune buffer (successive approximation).
//
// Ports
//   clk      start-up clock, 10 MHz (the trim is shown at that clock only); may be
//            stopped once done = 1
//   rst_n    active low; asserts asynchronously, releases through a two-flop
//            synchroniser on clk (any release time is safe); reset is the trim state
//   d[9:0]   user code
//   cmp      StrongARM Q: 1 when OUT is above VREFH (trim code up raises OUT)
//   ld[9:0]  code to the ladder: ld = done ? d : 512, combinational in d
//   trim[5:0] trim DAC code
//   cal      1: loop open, both inputs on the mid-ladder tap, half-step unit on
//   nullen   0: Mz off and node X clamped; 1: Mz biased
//   cmpclk   comparator clock, one-cycle pulse per bit
//   arst     1: the second stage reset to the trip: OUT servoed to VREFH through TN
//   done     1: trim finished, ld follows d
//
// Sequence (edge n = the n-th rising clk edge after rst_n goes high;
// cycle n = the clock period that edge n starts; edges 1 and 2 release the
// synchroniser, so the sequence proper starts on edge 3)
//   reset      cal = 1, nullen = 0, trim = 0, cmpclk = 0, arst = 1, done = 0, ld = 512
//   bits 5..0  40 cycles each; bit b = 5 - i owns cycles 40i+3 .. 40i+42:
//                edge 40i+3   the trial bit b is set (and the previous bit decided)
//                edge 40i+7   arst falls: TN leaves the trip level and integrates
//                             the first stage's imbalance for 34 cycles
//                edge 40i+41  cmpclk rises; the comparator decides on this edge and holds Q
//                edge 40i+42  cmpclk falls; arst rises (i < 5): OUT and TN reset to the
//                             trip across the change of trial bit
//                edge 40i+43  end of the bit's last cycle: the bit is kept if cmp = 0,
//                             cleared if cmp = 1
//   edge 243   bit 0 decided; nullen = 1 (Mz biased, clamp on X released)
//   edge 251   cal = 0 (loop closed, half-step unit off), eight cycles after nullen
//   edge 256   done = 1: ld = d (five cycles after cal, so the code is set within
//              256 cycles of rst_n as the specification asks)
//   after      the state holds and cmpclk stays low until the next rst_n low;
//              the clock may stop.
// The order keeps the amplifier from ever being closed without Mz: loop open
// before Mz off (reset), Mz on before loop closed.
// Why arst: in trim the open-loop first stage drives M6's gate (TN) with only gm1
// times the residual offset, about 45 nA at half a trim step, into about 25 pF, so
// a trial decides right only if it starts at the comparator's trip whatever the
// last decision left (design review R32, R36). While arst is high the buffer servos
// OUT to VREFH through TN; its five cycles let OUT come back from a rail and settle
// (the trial bench), and the trial's 34 free cycles let the first stage's
// imbalance take OUT to one side.

// Reset rule: rst_n must stay low until at least 20 us after VDD reaches 1.62 V
// and the references are valid (the bias needs up to 10 us to start).
//
// All outputs except ld are registered (no glitches on cmpclk).

module llatune_cal (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [9:0] d,
    input  logic       cmp,
    output logic [9:0] ld,
    output logic [5:0] trim,
    output logic       cal,
    output logic       nullen,
    output logic       cmpclk,
    output logic       arst,
    output logic       done
);

    localparam int unsigned BIT_CYCLES = 40;    // per bit: OUT recovers from a rail
    localparam int unsigned ARST_END   = 4;     // tick at whose edge arst falls: five cycles of reset
    localparam int unsigned T_NULLEN   = 240;   // count before the edge that sets nullen (243)
    localparam int unsigned T_CAL_OFF  = 248;   // eight cycles after nullen (edge 251)
    localparam int unsigned T_DONE     = 253;   // done on edge 256, the synchroniser's two included

    // rst_n clears the state at once (asynchronously); its release reaches the state
    // through two flops on clk, and the state holds its reset values until they let go:
    // at the edge where rst_n's release may be late for some flops and not others, every
    // flop loads what it holds, so a release at any time (a power-on reset knows nothing
    // of clk) never leaves registers apart
    logic [1:0] rsync;
    logic       rst_q_n;
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) rsync <= 2'b00;
        else        rsync <= {rsync[0], 1'b1};
    end
    assign rst_q_n = rsync[1];

    logic [8:0] cnt;    // rising edges seen since the synchroniser let go (stops at done)
    logic [5:0] tick;   // cnt mod 40
    logic [5:0] mask;   // one-hot: bit under trial, 0 when none

    logic [5:0] mask_next;
    assign mask_next = (cnt == 9'd0) ? 6'b100000 : (mask >> 1);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            cnt    <= '0;
            tick   <= '0;
            mask   <= '0;
            trim   <= '0;
            cal    <= 1'b1;
            nullen <= 1'b0;
            cmpclk <= 1'b0;
            arst   <= 1'b1;
            done   <= 1'b0;
        end else if (rst_q_n && !done) begin   // held (at the reset values) until the synchroniser lets go
            cnt  <= cnt + 9'd1;
            tick <= (tick == 6'(BIT_CYCLES - 1)) ? 6'd0 : tick + 6'd1;

            // one-cycle pulse in each bit's second-to-last cycle
            cmpclk <= (tick == 6'(BIT_CYCLES - 2)) && (cnt < 9'(T_NULLEN));

            if (tick == 6'd0 && cnt <= 9'(T_NULLEN)) begin
                // decide the bit under trial (keep on cmp = 0), then try the next one
                trim <= (trim & ~(cmp ? mask : 6'b0)) | mask_next;
                mask <= mask_next;
            end

            // reset from the end of each bit's decision to four cycles into the next trial
            if (tick == 6'(BIT_CYCLES - 1) && cnt < 9'(T_NULLEN - 1)) arst <= 1'b1;
            if (tick == 6'(ARST_END))                              arst <= 1'b0;

            if (cnt == 9'(T_NULLEN))  nullen <= 1'b1;
            if (cnt == 9'(T_CAL_OFF)) cal    <= 1'b0;
            if (cnt == 9'(T_DONE))    done   <= 1'b1;
        end
    end

    // combinational in d: after done the user may stop the clock
    assign ld = done ? d : 10'd512;

endmodule
