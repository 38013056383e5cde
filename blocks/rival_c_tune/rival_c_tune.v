// rival_c_tune: on-die tuning loop of rival C (issue 18), sg13g2 stdcells after yosys.
//
// One race per run period: the trimmed core (blocks/rival_c_trim) counts laps to
// collapse in Q[7:0] (OVF: the 256-lap timeout) and tells in DIR which gap closed
// (0: edge B caught A, the drift is negative; 1: positive).  The window is the spec's
// (row rival_c_count_window, 40..160): a code moves only after a run of races out of
// it, so the codes it settles on have their mean well inside.  SMP rises once per race
// while EN is high, after the race has collapsed (count and DIR valid), before EN
// falls (the counter resets with EN low).  The count depends on |drift| only, so the
// loop steps the drift toward the window from whichever side it is on:
//   too slow (a count >= HI = 160):        |drift| up:   DIR 0 -> code down, DIR 1 -> up
//   too fast (a count <  LO = 40):         |drift| down: DIR 0 -> code up,   DIR 1 -> down
//   timeout (OVF, the side unknown):       code down (toward the designed side, drift < 0)
// A higher TRIM code is a higher (more positive) drift.  The votes are integrated in an
// (NB+K)-bit up/down counter, saturating at both ends; TRIM is its NB upper bits, so
// the code moves one step after a net 2^K votes of one sense.  A race in the window
// puts the K fraction bits back to half a step: the code moves only after a run of
// votes of one sense (2^(K-1) up, 2^(K-1)+1 down) with no race in the window between,
// so the rare out-of-window count of a settled code (its spread) never adds up to a
// step.  LOCK: the last race was in the window.  FLAG: the counter sits at an end and
// the last race pushed outward.
// FREEZE holds the counter (test: the loop opened).  RESET_B low: TRIM = 2^(NB-1)
// (mid range) with the fraction at half a step, LOCK 0, FLAG 0.
module rival_c_tune #(parameter K = 2, parameter NB = 5) (
    input  wire          SMP,
    input  wire          RESET_B,
    input  wire          FREEZE,
    input  wire [7:0]    Q,
    input  wire          OVF,
    input  wire          DIR,
    output wire [NB-1:0] TRIM,
    output reg           LOCK,
    output reg           FLAG
);
    localparam W = NB + K;
    localparam [W-1:0] INIT = (1 << (W - 1)) | ((K > 0) ? (1 << (K - 1)) : 0);   // mid code, half a step
    wire slow = ~OVF & Q[7] & (Q[6] | Q[5]);                 // count >= 160
    wire fast = ~OVF & ~Q[7] & ~Q[6] & ~(Q[5] & (Q[4] | Q[3]));   // count < 40
    wire inc  = (fast & ~DIR) | (slow & DIR);
    wire dec  = OVF | (slow & ~DIR) | (fast & DIR);
    reg  [W-1:0] acc;
    wire top = &acc, bottom = ~|acc;
    assign TRIM = acc[W-1:K];

    always @(posedge SMP or negedge RESET_B)
        if (!RESET_B) begin
            acc <= INIT; LOCK <= 1'b0; FLAG <= 1'b0;
        end else begin
            LOCK <= ~OVF & ~slow & ~fast;
            FLAG <= (inc & top) | (dec & bottom);
            if (!FREEZE && inc && !top) acc <= acc + 1'b1;
            else if (!FREEZE && dec && !bottom) acc <= acc - 1'b1;
            else if (!FREEZE && !inc && !dec) acc <= {acc[W-1:K], INIT[K-1:0]};   // in the window
        end
endmodule
