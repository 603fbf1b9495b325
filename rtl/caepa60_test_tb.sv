// ----------------------------------------------------------------------------
// caepa60_test_tb.sv  self-checking bench of the window test logic
// ----------------------------------------------------------------------------
`timescale 1ps / 1ps

module caepa60_test_tb;

    // ------------------------------------------------------------------------
    // Bench settings
    // ------------------------------------------------------------------------

    localparam int  PERIOD         = 2000;     // ps, 500 MHz
    localparam int  CMP_DELAY      = 3000;     // ps, slowest comparator
    localparam int  SCRIPT_DELAY   = 300;      // ps after the edge
    localparam int  FIRST_RESULT   = 13;       // edges after the rise
    localparam int  READING        = 11;       // edges per reading
    localparam int  LOW_SAMPLE     = 3;        // edges after the rise
    localparam int  HIGH_SAMPLE    = 8;        // edges after the rise
    localparam int  SAMPLES        = 3;        // per tap
    localparam int  WATCHDOG       = 20000;    // edges
    localparam real TAP_LOW        = 0.200;    // V
    localparam real TAP_HIGH       = 0.300;    // V

    localparam logic [1:0] NO_RESULT = 2'b00;
    localparam logic [1:0] BELOW     = 2'b01;
    localparam logic [1:0] WITHIN    = 2'b10;
    localparam logic [1:0] ABOVE     = 2'b11;

    // ------------------------------------------------------------------------
    // Device under test
    // ------------------------------------------------------------------------

    logic       tclk    = 1'b0;
    logic       test_en = 1'bx;
    logic       cmp;
    logic       tap_sel;
    logic [1:0] flag;

    caepa60_test dut (
        .tclk    (tclk),
        .test_en (test_en),
        .cmp     (cmp),
        .tap_sel (tap_sel),
        .flag    (flag)
    );

    always #(PERIOD / 2) tclk = ~tclk;

    // ------------------------------------------------------------------------
    // Bookkeeping
    // ------------------------------------------------------------------------

    int failures        = 0;
    int unknown_outputs = 0;
    int edge_count      = 0;
    int rise_edge       = 0;
    bit reset_seen      = 1'b0;

    always @(posedge tclk) begin
        edge_count++;
        if (edge_count > WATCHDOG)
            $fatal(1, "error: bench did not finish within %0d TCLK edges",
                   WATCHDOG);
    end

    function automatic int since_rise();
        return edge_count - rise_edge;
    endfunction

    task automatic fail(input string text);
        failures++;
        $display("FAIL at %0t ps, edge %0d after the rise: %s",
                 $time, since_rise(), text);
    endtask

    // ------------------------------------------------------------------------
    // Reading schedule
    // ------------------------------------------------------------------------
    // The logic samples the comparator on the 3rd to 5th edge after the rise
    // of TEST_EN for the low tap and on the 8th to 10th for the high tap,
    // and every 11 edges after that. The tap switches on the edge that takes
    // the last sample of the old tap, the 5th and the 10th, so the comparator
    // settles for three cycles on the high tap and for four on the low tap.

    function automatic int sample_index(input int edges, input bit high_tap);
        int first;
        int place;

        first = high_tap ? HIGH_SAMPLE : LOW_SAMPLE;
        if (edges < first) return -1;
        place = (edges - first) % READING;
        return (place < SAMPLES) ? place : -1;
    endfunction

    function automatic bit expected_tap(input int edges);
        int phase;

        if (edges < 2) return 1'b0;
        phase = (edges - 2) % READING;
        return phase >= 3 && phase <= 7;
    endfunction

    // ------------------------------------------------------------------------
    // Detector and comparator model
    // ------------------------------------------------------------------------
    // CLEAN compares the reading with the selected tap after CMP_DELAY.
    // SCRIPTED plays a fixed pattern over the three sampled edges of each tap
    // and, on every other edge, the opposite of the selected tap's majority,
    // so that a sample taken outside its window changes the result. NOISY
    // gives a seeded random bit on every edge for a tap that equals the
    // reading.

    typedef enum {CLEAN, SCRIPTED, NOISY} comparator_mode_t;

    comparator_mode_t mode        = CLEAN;
    real              reading     = 0.0;
    real              tap_low     = TAP_LOW;
    real              tap_high    = TAP_HIGH;
    logic [2:0]       low_script  = 3'b000;
    logic [2:0]       high_script = 3'b000;
    bit               cmp_unknown = 1'b0;
    integer           noise_seed  = 60;
    logic             cmp_clean   = 1'b0;
    logic             cmp_edge    = 1'b0;

    always @(reading or tap_low or tap_high or tap_sel)
        cmp_clean <= #CMP_DELAY (reading > (tap_sel ? tap_high : tap_low));

    assign cmp = cmp_unknown     ? 1'bx      :
                 (mode == CLEAN) ? cmp_clean : cmp_edge;

    function automatic bit majority(input logic [2:0] samples);
        return (samples[0] + samples[1] + samples[2]) >= 2;
    endfunction

    // Each value is set for the next edge
    always @(posedge tclk) begin
        int  low_index;
        int  high_index;
        real tap;

        #SCRIPT_DELAY;
        low_index  = sample_index(since_rise() + 1, 1'b0);
        high_index = sample_index(since_rise() + 1, 1'b1);
        tap        = tap_sel ? tap_high : tap_low;

        if (mode == SCRIPTED) begin
            if (low_index >= 0)       cmp_edge = low_script[2 - low_index];
            else if (high_index >= 0) cmp_edge = high_script[2 - high_index];
            else cmp_edge = !majority(tap_sel ? high_script : low_script);
        end else if (mode == NOISY) begin
            if (reading == tap) cmp_edge = $random(noise_seed) & 1;
            else                cmp_edge = reading > tap;
        end
    end

    // ------------------------------------------------------------------------
    // Sample record for the noisy case
    // ------------------------------------------------------------------------
    // The expected code is formed when the high tap's last sample is taken.

    int         low_ones   = 0;
    int         high_ones  = 0;
    logic [1:0] recorded   = NO_RESULT;

    function automatic logic [1:0] code(input bit above_low,
                                        input bit above_high);
        case ({above_high, above_low})
            2'b11:   return ABOVE;
            2'b01:   return WITHIN;
            2'b00:   return BELOW;
            default: return NO_RESULT;
        endcase
    endfunction

    always @(posedge tclk) begin
        int low_index;
        int high_index;

        low_index  = sample_index(since_rise(), 1'b0);
        high_index = sample_index(since_rise(), 1'b1);
        if (test_en === 1'b1 && low_index >= 0)
            low_ones += (cmp === 1'b1);
        if (test_en === 1'b1 && high_index >= 0) begin
            high_ones += (cmp === 1'b1);
            if (high_index == SAMPLES - 1) begin
                recorded  = code(low_ones >= 2, high_ones >= 2);
                low_ones  = 0;
                high_ones = 0;
            end
        end
    end

    // ------------------------------------------------------------------------
    // Monitors
    // ------------------------------------------------------------------------

    // Checked 1 ps after the falling edge, so that a TEST_EN change on that
    // edge has reached the outputs
    always @(negedge tclk) if (reset_seen) begin
        #1;
        if (^{tap_sel, flag} === 1'bx) begin
            unknown_outputs++;
            $display("UNKNOWN at %0t ps: tap_sel %b, flag %b",
                     $time, tap_sel, flag);
        end

        if (test_en === 1'b0 && (flag !== NO_RESULT || tap_sel !== 1'b0))
            fail($sformatf("flag %b, tap_sel %b with TEST_EN low",
                           flag, tap_sel));

        if (test_en === 1'b1 && tap_sel !== expected_tap(since_rise()))
            fail($sformatf("tap_sel %b against the tap schedule", tap_sel));
    end

    // FLAG may move only at the end of a reading, or to 00 when TEST_EN falls
    always @(flag) if (reset_seen && test_en === 1'b1) begin
        int edges;

        edges = since_rise();
        if (edges < FIRST_RESULT || (edges - FIRST_RESULT) % READING != 0)
            fail($sformatf("flag moved to %b inside a reading", flag));
    end

    // ------------------------------------------------------------------------
    // Sequencing tasks
    // ------------------------------------------------------------------------

    task automatic wait_edges(input int edges);
        repeat (edges) @(posedge tclk);
    endtask

    task automatic raise_enable();
        test_en     = 1'b1;
        rise_edge   = edge_count;
        low_ones    = 0;
        high_ones   = 0;
    endtask

    // Raise TEST_EN the given time after a rising TCLK edge
    task automatic start_test(input int offset);
        @(posedge tclk);
        #offset;
        raise_enable();
    endtask

    // Drop TEST_EN the given time after a rising TCLK edge, check at once
    task automatic stop_test(input int offset);
        @(posedge tclk);
        #offset;
        test_en = 1'b0;
        #1;
        if (flag !== NO_RESULT || tap_sel !== 1'b0)
            fail($sformatf("flag %b, tap_sel %b 1 ps after TEST_EN fell",
                           flag, tap_sel));
    endtask

    // Check FLAG 1 ps after the edge that ends the given reading
    task automatic expect_reading(input int index, input logic [1:0] expected,
                                  input string name);
        int target;

        target = FIRST_RESULT + index * READING;
        while (since_rise() < target) begin
            @(posedge tclk);
            #1;
        end
        if (flag !== expected)
            fail($sformatf("%s, reading %0d: flag %b, expected %b",
                           name, index, flag, expected));
    endtask

    // Hold TEST_EN high over two readings of a fixed input
    task automatic steady_case(input real value, input logic [1:0] expected,
                               input string name, input int offset);
        reading = value;
        wait_edges(4);
        start_test(offset);
        expect_reading(0, expected, name);
        expect_reading(1, expected, name);
        stop_test(PERIOD / 4);
        $display("case %s done", name);
    endtask

    // ------------------------------------------------------------------------
    // Test sequence
    // ------------------------------------------------------------------------

    int offsets [5] = '{1, 500, 1000, 1500, PERIOD - 1};

    initial begin
        // Reset with the comparator unknown and no clock edge yet
        cmp_unknown = 1'b1;
        #(PERIOD / 4);
        test_en = 1'b0;
        #1;
        reset_seen = 1'b1;
        if (^{tap_sel, flag} === 1'bx) begin
            unknown_outputs++;
            $display("UNKNOWN after reset: tap_sel %b, flag %b",
                     tap_sel, flag);
        end
        wait_edges(5);
        cmp_unknown = 1'b0;
        $display("case reset done");

        // Readings of a fixed input
        steady_case(0.100, BELOW,  "below",  700);
        steady_case(0.250, WITHIN, "within", 700);
        steady_case(0.400, ABOVE,  "above",  700);

        // Taps crossed, so the reading is above the high tap only
        tap_low  = TAP_HIGH;
        tap_high = TAP_LOW;
        steady_case(0.250, NO_RESULT, "inconsistent", 700);
        tap_low  = TAP_LOW;
        tap_high = TAP_HIGH;

        // Two to one splits, the odd sample first, in the middle and last on
        // each tap, with wrong values outside the sample windows
        mode        = SCRIPTED;
        low_script  = 3'b101;
        high_script = 3'b010;
        steady_case(0.0, WITHIN, "split within", 700);
        low_script  = 3'b110;
        high_script = 3'b011;
        steady_case(0.0, ABOVE, "split above", 700);
        low_script  = 3'b001;
        high_script = 3'b100;
        steady_case(0.0, BELOW, "split below", 700);
        low_script  = 3'b011;
        high_script = 3'b101;
        steady_case(0.0, ABOVE, "split late", 700);
        low_script  = 3'b010;
        high_script = 3'b001;
        steady_case(0.0, BELOW, "split early", 700);
        low_script  = 3'b100;
        high_script = 3'b110;
        steady_case(0.0, NO_RESULT, "split inconsistent", 700);
        mode = CLEAN;

        // Noisy comparator, reading on the high tap
        mode    = NOISY;
        reading = TAP_HIGH;
        wait_edges(4);
        start_test(700);
        for (int index = 0; index < 12; index++) begin
            while (since_rise() < FIRST_RESULT + index * READING - 1) begin
                @(posedge tclk);
                #1;
            end
            expect_reading(index, recorded, "noisy tie");
        end
        stop_test(PERIOD / 4);
        mode = CLEAN;
        $display("case noisy tie done");

        // TEST_EN rising at several TCLK phases
        foreach (offsets[i])
            steady_case(0.250, WITHIN, $sformatf("rise at %0d ps", offsets[i]),
                        offsets[i]);

        // TEST_EN falling in each phase of the second reading, then a fresh
        // start
        for (int phase = 0; phase < READING; phase++) begin
            reading = 0.400;
            start_test(offsets[(phase + 2) % 5]);
            expect_reading(0, ABOVE, "before the fall");
            wait_edges(phase);
            stop_test(offsets[phase % 5]);
            wait_edges(3);
            reading = 0.100;
            start_test(offsets[(phase + 1) % 5]);
            expect_reading(0, BELOW, $sformatf("fall %0d edges after a result, %0d ps",
                                               phase + 1, offsets[phase % 5]));
            stop_test(PERIOD / 4);
        end
        $display("case fall mid-reading done");

        // Fall during the first reading, before any result
        reading = 0.250;
        start_test(300);
        wait_edges(9);
        stop_test(1200);
        wait_edges(2);
        start_test(1800);
        expect_reading(0, WITHIN, "fall in the first reading");
        stop_test(PERIOD / 4);
        $display("case fall in the first reading done");

        // TEST_EN low for less than half a cycle between two edges
        reading = 0.250;
        start_test(200);
        expect_reading(0, WITHIN, "before the glitch");
        wait_edges(5);
        stop_test(400);
        #400;
        raise_enable();
        reading = 0.400;
        expect_reading(0, ABOVE, "after the glitch");
        stop_test(PERIOD / 4);
        $display("case short low pulse done");

        // FLAG holds while the reading moves
        reading = 0.250;
        start_test(900);
        expect_reading(0, WITHIN, "hold");
        wait_edges(3);
        reading = 0.400;
        expect_reading(1, ABOVE, "hold");
        expect_reading(2, ABOVE, "hold");
        reading = 0.100;
        expect_reading(4, BELOW, "hold");
        stop_test(PERIOD / 4);
        $display("case hold done");

        wait_edges(4);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
