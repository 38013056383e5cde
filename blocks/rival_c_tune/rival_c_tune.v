// rival_c_tune: on-die tuning loop of rival C (issues 18, 28), sg13g2 stdcells after yosys.
//
// One race per run period: the trimmed core (blocks/rival_c_trim) counts laps to
// collapse in Q[7:0] (OVF: the 256-lap timeout) and tells in DIR which gap closed
// (0: edge B caught A, the drift is negative; 1: positive).  SMP rises once per race
// while EN is high, after the race has collapsed (count and DIR valid), before EN
// falls (the counter resets with EN low).  The count depends on |drift| only, so the
// loop steps the drift toward the spec window (row rival_c_count_window, 40..160) from
// whichever side it is on:
//   too slow (a count >= HI = 160):        |drift| up:   DIR 0 -> code down, DIR 1 -> up
//   too fast (a count <  LO = 40):         |drift| down: DIR 0 -> code up,   DIR 1 -> down
//   timeout (OVF, the side unknown):       code down (toward the designed side, drift < 0)
// A higher TRIM code is a higher (more positive) drift.  The window is decoded from the
// counter's own bits (>= 160: Q7 (Q6 + Q5); < 40: not Q7, not Q6, not (Q5 (Q4 + Q3))).
//
// State: the 5-bit code (a saturating up/down register) and, for K = 1, one vote flop V
// (the last race was out of the window).  The code steps on an out-of-window race only
// when V says the race before it was out of the window too (K = 0: on every one), so a
// lone outlier of a settled code never moves it and alternating outliers never do.  V
// takes each race's vote whether or not FREEZE is high.
// LOCK and FLAG are gates on the count held and the code (no flops), valid while the
// count is held (after collapse, before EN falls), as SMP samples them:
//   LOCK: the count held is in the window (not OVF, not slow, not fast);
//   FLAG: the code sits at an end and the race held pushes outward (the trim cannot
//         reach the window).
// FREEZE holds the code (test: the loop opened).  RESET_B low: TRIM = 2^(NB-1) (mid
// range), V = 0.  Every flop resets to 0: the code is stored with its MSB inverted.
module rival_c_tune #(parameter K = 1, parameter NB = 5) (
    input  wire          SMP,
    input  wire          RESET_B,
    input  wire          FREEZE,
    input  wire [7:0]    Q,
    input  wire          OVF,
    input  wire          DIR,
    output wire [NB-1:0] TRIM,
    output wire          LOCK,
    output wire          FLAG
);
    wire slow = ~OVF & Q[7] & (Q[6] | Q[5]);                       // count >= 160
    wire fast = ~OVF & ~Q[7] & ~Q[6] & ~(Q[5] & (Q[4] | Q[3]));    // count < 40
    wire inc  = (fast & ~DIR) | (slow & DIR);                      // else, out of the window: down
    assign LOCK = ~OVF & ~slow & ~fast;
    wire vote = ~LOCK;

    reg  [NB-1:0] s;                             // TRIM with its MSB inverted (0 at reset: mid code)
    assign TRIM = s ^ (1 << (NB - 1));
    wire [NB-1:0] u = ~(TRIM ^ {NB{inc}});        // bit j at 1 (up) or 0 (down): the step passes it
    wire [NB:0]   c;                             // c[i]: the step reaches bit i
    assign c[0] = 1'b1;
    genvar i;
    generate for (i = 0; i < NB; i = i + 1) begin : chain
        assign c[i+1] = c[i] & u[i];
    end endgenerate
    assign FLAG = vote & c[NB];                  // every bit passes: the code is at the end it moves to

    reg v;                                       // the last race was out of the window
    wire armed = (K == 0) ? 1'b1 : v;
    wire en = ~FREEZE & armed & vote & ~c[NB];

    always @(posedge SMP or negedge RESET_B)
        if (!RESET_B) begin
            s <= {NB{1'b0}}; v <= 1'b0;
        end else begin
            v <= vote;
            s <= s ^ ({NB{en}} & c[NB-1:0]);
        end
endmodule
