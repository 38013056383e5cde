// rival_c_tune: on-die tuning loop of rival C (issue 18), sg13g2 stdcells after yosys.
//
// One race per run period: the core counts laps to collapse in Q[7:0] (OVF: the
// 256-lap timeout).  SMP rises once per race while EN is high, after the race has
// collapsed (count valid), before EN falls (the counter resets with EN low).
// Each race votes: too slow (OVF, or a count >= HI = 128: Q[7]), too fast (a count
// < LO = 48), or in the window.  The loop integrates the votes in an (NB+K)-bit
// up/down counter: +1 for too slow, -1 for too fast, saturating at both ends; the
// drift trim TRIM is its NB upper bits, so the code moves one step after a net 2^K
// votes of one sense (about 2^K races out of the window; a count spreads by a few
// counts against an 80-count window, so votes of both senses do not mix).  Up = more
// drift = a shorter count.  LOCK: the last race was in the window.  FLAG: the
// counter sits at an end of its range and the last race still voted outward.
// FREEZE holds the counter (test: the loop opened).  RESET_B low: TRIM = 2^(NB-1)
// (mid range) with the fraction at half a step, LOCK 0, FLAG 0.
module rival_c_tune #(parameter K = 2, parameter NB = 5) (
    input  wire          SMP,
    input  wire          RESET_B,
    input  wire          FREEZE,
    input  wire [7:0]    Q,
    input  wire          OVF,
    output wire [NB-1:0] TRIM,
    output reg           LOCK,
    output reg           FLAG
);
    localparam W = NB + K;
    localparam [W-1:0] INIT = (1 << (W - 1)) | ((K > 0) ? (1 << (K - 1)) : 0);   // mid code, half a step
    wire slow = OVF | Q[7];                                  // count >= 128 or timeout
    wire fast = ~OVF & ~Q[7] & ~Q[6] & ~(Q[5] & Q[4]);       // count < 48
    reg  [W-1:0] acc;
    wire top = &acc, bottom = ~|acc;
    assign TRIM = acc[W-1:K];

    always @(posedge SMP or negedge RESET_B)
        if (!RESET_B) begin
            acc <= INIT; LOCK <= 1'b0; FLAG <= 1'b0;
        end else begin
            LOCK <= ~slow & ~fast;
            FLAG <= (slow & top) | (fast & bottom);
            if (!FREEZE && slow && !top) acc <= acc + 1'b1;
            else if (!FREEZE && fast && !bottom) acc <= acc - 1'b1;
        end
endmodule
