// ----------------------------------------------------------------------------
// caepa60_model_tb.sv  power, frequency and detector sweeps of the model
// ----------------------------------------------------------------------------
// Run as vvp with +sweep=power|frequency|detector, +start, +step and +count
// for the swept value (dBm, or Hz for frequency) and +out for the CSV file,
// which is appended to, so that the caller can write a comment line first.
// A power sweep runs at +freq (Hz), a frequency sweep at +pin (dBm).
`timescale 1ps / 1ps
`default_nettype none

module caepa60_model_tb;

    // ------------------------------------------------------------------------
    // Bench settings
    // ------------------------------------------------------------------------

    localparam int  PERIOD        = 1000;     // ps, TCLK at 1 GHz
    localparam int  RESET_CYCLES  = 3;
    localparam int  RESULT_CYCLES = 40;       // first reading lands after 13

    real        pin_dbm  = -60.0;
    real        freq     = 60.5e9;
    real        pout_set = -60.0;
    logic       tclk     = 1'b0;
    logic       test_en  = 1'b0;

    real        pout_dbm, gain_db, pae_pct, icc, reading, sense_reading;
    wire [1:0]  flag, sense_flag;
    wire        sense_tap_sel;

    // ------------------------------------------------------------------------
    // Models
    // ------------------------------------------------------------------------
    // The whole macro for the RF sweeps; the detector and test logic alone,
    // driven at a set output power, for the detector sweep.

    caepa60_model macro (
        .pin_dbm(pin_dbm), .freq(freq), .tclk(tclk), .test_en(1'b0),
        .pout_dbm(pout_dbm), .gain_db(gain_db), .pae_pct(pae_pct), .icc(icc),
        .reading(reading), .flag(flag)
    );

    caepa60_sense sense (
        .pout_dbm(pout_set), .tclk(tclk), .test_en(test_en), .reading(sense_reading),
        .tap_sel(sense_tap_sel), .flag(sense_flag)
    );

    always #(PERIOD / 2) tclk = ~tclk;

    // ------------------------------------------------------------------------
    // Sweeps
    // ------------------------------------------------------------------------

    string sweep, out_path;
    real   start, step;
    int    count, file, k;

    initial begin
        if (!$value$plusargs("sweep=%s", sweep) || !$value$plusargs("out=%s", out_path) ||
            !$value$plusargs("start=%f", start) || !$value$plusargs("step=%f", step) ||
            !$value$plusargs("count=%d", count))
            $fatal(1, "need +sweep, +out, +start, +step and +count");
        if (count < 1)
            $fatal(1, "+count must be at least 1");
        void'($value$plusargs("freq=%f", freq));
        void'($value$plusargs("pin=%f", pin_dbm));
        file = $fopen(out_path, "a");
        if (file == 0)
            $fatal(1, "cannot open %s", out_path);

        if (sweep == "power") begin
            $fdisplay(file, "pin_dbm,pout_dbm,gain_db,pae_pct");
            for (k = 0; k < count; k++) begin
                pin_dbm = start + k * step;
                #1;
                $fdisplay(file, "%.3f,%.4f,%.4f,%.3f", pin_dbm, pout_dbm, gain_db, pae_pct);
            end
        end else if (sweep == "frequency") begin
            $fdisplay(file, "freq_ghz,gain_db");
            for (k = 0; k < count; k++) begin
                freq = start + k * step;
                #1;
                $fdisplay(file, "%.3f,%.4f", freq / 1e9, gain_db);
            end
        end else if (sweep == "detector") begin
            $fdisplay(file, "pout_dbm,reading_mv,flag");
            for (k = 0; k < count; k++) begin
                test_en  = 1'b0;
                pout_set = start + k * step;
                repeat (RESET_CYCLES) @(posedge tclk);
                #(PERIOD / 4) test_en = 1'b1;
                repeat (RESULT_CYCLES) @(posedge tclk);
                #(PERIOD / 4);
                $fdisplay(file, "%.3f,%.3f,%b", pout_set, 1e3 * sense_reading, sense_flag);
            end
        end else begin
            $fatal(1, "unknown sweep %s", sweep);
        end

        $fclose(file);
        $finish;
    end

endmodule

`default_nettype wire
