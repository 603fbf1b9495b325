// ----------------------------------------------------------------------------
// caepa60_test.sv  detector window test logic
// ----------------------------------------------------------------------------
`timescale 1ps / 1ps
`default_nettype none

module caepa60_test (
    input  logic       tclk,        // test clock, 1 GHz at most
    input  logic       test_en,     // high runs the window test, low resets
    input  logic       cmp,         // comparator, high when DET_P is above the tap
    output logic       tap_sel,     // high selects the high threshold tap
    output logic [1:0] flag         // 00 no result, 01 below, 10 within, 11 above
);

    // ------------------------------------------------------------------------
    // Reading schedule
    // ------------------------------------------------------------------------
    // The first synchroniser stage takes the low-tap samples at the ends of
    // phases 0 to 2 and the high-tap samples at the ends of phases 5 to 7.
    // Each sample is counted at the end of the phase two later, inside the
    // tally windows below.
    //
    // TAP_SEL moves on the edge that takes the last sample of the old tap,
    // so the high tap settles for three cycles and the low tap for four.
    // That sample still sees the old tap, because the new one reaches the
    // first stage only after TAP_SEL's own clock-to-output delay, the tap
    // switch and the comparator, well past that stage's hold time.

    localparam int RING           = 6;
    localparam int LAST_PHASE     = 10;
    localparam int CLEAR_PHASE    = 1;
    localparam int LOW_FIRST      = 2;
    localparam int LOW_LAST       = 4;
    localparam int HIGH_FIRST     = 7;
    localparam int HIGH_LAST      = 9;
    localparam int HIGH_TAP_FIRST = 3;
    localparam int HIGH_TAP_LAST  = 7;

    localparam logic [1:0] NO_RESULT  = 2'b00;
    localparam logic [1:0] BELOW      = 2'b01;
    localparam logic [1:0] WITHIN     = 2'b10;
    localparam logic [1:0] ABOVE      = 2'b11;

    // ------------------------------------------------------------------------
    // Reset synchroniser
    // ------------------------------------------------------------------------

    logic [1:0] enable_sync;
    logic       run;

    always_ff @(posedge tclk or negedge test_en)
        if (!test_en) enable_sync <= 2'b00;
        else          enable_sync <= {enable_sync[0], 1'b1};

    assign run = enable_sync[1];

    // ------------------------------------------------------------------------
    // Comparator synchroniser
    // ------------------------------------------------------------------------

    logic [1:0] cmp_sync;
    logic       above;

    always_ff @(posedge tclk or negedge run)
        if (!run) cmp_sync <= 2'b00;
        else      cmp_sync <= {cmp_sync[0], cmp};

    assign above = cmp_sync[1];

    // ------------------------------------------------------------------------
    // Phase ring
    // ------------------------------------------------------------------------
    // Twisted ring of six flops. Its feedback skips the all-zero code, so
    // it counts 11 phases, and all-zero is phase 0 only after reset. Bit k
    // is set from phase k + 1 to phase k + 6, counting phase 11 as phase 0,
    // so any run of up to six phases decodes from two bits. Only the reset
    // brings a disturbed ring back to its count.

    logic [RING-1:0] phase;
    logic [RING-1:0] phase_next;

    assign phase_next = {phase[RING-2:0], ~(phase[RING-1] & phase[RING-2])};

    always_ff @(posedge tclk or negedge run)
        if (!run) phase <= '0;
        else      phase <= phase_next;

    // Run of phases first to last, both within 1 to 10
    function automatic logic in_phases(input logic [RING-1:0] code,
                                       input int first, input int last);
        return (code[(first - 1) % RING] ^ (first > RING)) &
               (code[last % RING] ^ (last < RING));
    endfunction

    // ------------------------------------------------------------------------
    // Phase decodes and tap select
    // ------------------------------------------------------------------------
    // Decoded from the next phase, so each is a flop that is high exactly
    // in its phases. The tallies are cleared in phase 1, not in the last
    // phase with the FLAG load, so that each of the two decodes drives few
    // loads.

    logic low_window;
    logic high_window;
    logic last_phase;
    logic clear_phase;

    always_ff @(posedge tclk or negedge run)
        if (!run) begin
            low_window  <= 1'b0;
            high_window <= 1'b0;
            last_phase  <= 1'b0;
            clear_phase <= 1'b0;
            tap_sel     <= 1'b0;
        end else begin
            low_window  <= in_phases(phase_next, LOW_FIRST, LOW_LAST);
            high_window <= in_phases(phase_next, HIGH_FIRST, HIGH_LAST);
            last_phase  <= in_phases(phase_next, LAST_PHASE, LAST_PHASE);
            clear_phase <= in_phases(phase_next, CLEAR_PHASE, CLEAR_PHASE);
            tap_sel     <= in_phases(phase_next, HIGH_TAP_FIRST, HIGH_TAP_LAST);
        end

    // ------------------------------------------------------------------------
    // Sample tallies
    // ------------------------------------------------------------------------
    // Thermometer counts: bit k is set once k + 1 high samples are in, so
    // bit 1 is the two-of-three decision.

    logic [1:0] low_tally;
    logic [1:0] high_tally;

    always_ff @(posedge tclk or negedge run)
        if (!run) begin
            low_tally  <= 2'b00;
            high_tally <= 2'b00;
        end else if (clear_phase) begin
            low_tally  <= 2'b00;
            high_tally <= 2'b00;
        end else begin
            if (low_window && above)
                low_tally <= {low_tally[0], 1'b1};
            if (high_window && above)
                high_tally <= {high_tally[0], 1'b1};
        end

    // ------------------------------------------------------------------------
    // Decision
    // ------------------------------------------------------------------------

    logic above_low;
    logic above_high;

    assign above_low  = low_tally[1];
    assign above_high = high_tally[1];

    always_ff @(posedge tclk or negedge run)
        if (!run)
            flag <= NO_RESULT;
        else if (last_phase)
            case ({above_high, above_low})
                2'b11:   flag <= ABOVE;
                2'b01:   flag <= WITHIN;
                2'b00:   flag <= BELOW;
                default: flag <= NO_RESULT;
            endcase

endmodule

`default_nettype wire
