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
    // A sample reaches the tallies two cycles after the comparator was
    // sampled, so each tap is selected three phases ahead of its first
    // counted sample. The comparator then settles for two whole cycles on
    // either tap, and the low tap of a reading is selected in the last phase
    // of the one before.

    localparam logic [3:0] LAST_PHASE     = 4'd14;
    localparam logic [3:0] LOW_FIRST      = 4'd2;
    localparam logic [3:0] LOW_LAST       = 4'd6;
    localparam logic [3:0] HIGH_FIRST     = 4'd9;
    localparam logic [3:0] HIGH_LAST      = 4'd13;
    localparam logic [3:0] HIGH_TAP_FIRST = 4'd6;
    localparam logic [3:0] HIGH_TAP_LAST  = 4'd13;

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
    // Phase counter and tap select
    // ------------------------------------------------------------------------

    logic [3:0] phase;
    logic [3:0] phase_next;

    assign phase_next = (phase == LAST_PHASE) ? 4'd0 : phase + 4'd1;

    always_ff @(posedge tclk or negedge run)
        if (!run) phase <= 4'd0;
        else      phase <= phase_next;

    always_ff @(posedge tclk or negedge run)
        if (!run) tap_sel <= 1'b0;
        else      tap_sel <= (phase_next >= HIGH_TAP_FIRST) &&
                             (phase_next <= HIGH_TAP_LAST);

    // ------------------------------------------------------------------------
    // Sample tallies
    // ------------------------------------------------------------------------

    logic [2:0] low_count;
    logic [2:0] high_count;

    always_ff @(posedge tclk or negedge run)
        if (!run) begin
            low_count  <= 3'd0;
            high_count <= 3'd0;
        end else if (phase == LAST_PHASE) begin
            low_count  <= 3'd0;
            high_count <= 3'd0;
        end else begin
            if (phase >= LOW_FIRST && phase <= LOW_LAST)
                low_count <= low_count + {2'b00, above};
            if (phase >= HIGH_FIRST && phase <= HIGH_LAST)
                high_count <= high_count + {2'b00, above};
        end

    // ------------------------------------------------------------------------
    // Decision
    // ------------------------------------------------------------------------

    logic above_low;
    logic above_high;

    assign above_low  = low_count  >= 3'd3;
    assign above_high = high_count >= 3'd3;

    always_ff @(posedge tclk or negedge run)
        if (!run)
            flag <= NO_RESULT;
        else if (phase == LAST_PHASE)
            case ({above_high, above_low})
                2'b11:   flag <= ABOVE;
                2'b01:   flag <= WITHIN;
                2'b00:   flag <= BELOW;
                default: flag <= NO_RESULT;
            endcase

endmodule

`default_nettype wire
