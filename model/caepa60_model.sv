// ----------------------------------------------------------------------------
// caepa60_model.sv  real-number model of the macro
// ----------------------------------------------------------------------------
// Parameters come from caepa60_params.svh, which the model bench writes for
// one corner; compile with -I pointing at that corner's folder.
`timescale 1ps / 1ps
`default_nettype none

// ----------------------------------------------------------------------------
// RF stage: gain over frequency, AM-AM and supply current
// ----------------------------------------------------------------------------
// |H(f)| = g / sqrt(1 + q1^2 (f/f1 - f1/f)^2) / sqrt(1 + q2^2 (f/f2 - f2/f)^2)
// x      = |H(f)| vin (1 + a vin)
// vout   = x / (1 + (x/vsat)^(2p))^(1/(2p))
// icc    = iq + di u^m / (1 + u^m),  u = vin/vk
// Amplitudes are peak volts. A stage with one resonance sets q2 = 0.

module caepa60_stage #(
    parameter real g    = 1.0,
    parameter real f1   = 60.5e9,
    parameter real q1   = 0.0,
    parameter real f2   = 60.5e9,
    parameter real q2   = 0.0,
    parameter real a    = 0.0,
    parameter real vsat = 1.0,
    parameter real p    = 1.0,
    parameter real iq   = 0.0,
    parameter real di   = 0.0,
    parameter real vk   = 1.0,
    parameter real m    = 1.0
) (
    input  var real freq,       // Hz
    input  var real vin,        // V peak
    output var real gain,       // small-signal |H(f)|
    output var real vout,       // V peak
    output var real icc         // A
);

    function automatic real resonance(input real f, input real centre, input real quality);
        real detune;
        detune = f / centre - centre / f;
        return 1.0 / $sqrt(1.0 + quality * quality * detune * detune);
    endfunction

    function automatic real rapp(input real x);
        return x / (1.0 + (x / vsat) ** (2.0 * p)) ** (1.0 / (2.0 * p));
    endfunction

    function automatic real hill(input real u);
        return u ** m / (1.0 + u ** m);
    endfunction

    assign gain = g * resonance(freq, f1, q1) * resonance(freq, f2, q2);
    assign vout = rapp(gain * vin * (1.0 + a * vin));
    assign icc  = iq + di * hill(vin / vk);

endmodule

// ----------------------------------------------------------------------------
// RF chain from available input power to RFOUT
// ----------------------------------------------------------------------------
// The driver's input is the EMF of the 50 ohm source, its output the
// voltage at the interstage (the driver collector), which drives the output
// stage. The driver stage gives v_drv into the output stage's small-signal
// input impedance; as that impedance moves under drive, the interstage
// follows:
//   v = v_drv 10^(l(v)/20),  l(v) = lmax u^n / (1 + u^n),  u = v/vl
// which is solved by iteration, since l is a small correction.
// pae counts the supply of both stages.

module caepa60_rf (
    input  var real pin_dbm,    // available from 50 ohm
    input  var real freq,       // Hz
    output var real pout_dbm,   // into 50 ohm
    output var real gain_db,
    output var real pae_pct,
    output var real icc         // A, both stages
);

    `include "caepa60_params.svh"

    localparam real R0 = 50.0;

    real emf, v_driver, v_interstage, v_out, gain_driver, gain_output, icc_driver, icc_output;
    real pin_w, pout_w;

    function automatic real interstage(input real v_drv);
        real v, u;
        int  k;
        v = v_drv;
        for (k = 0; k < 50; k++) begin
            u = (v / vl_out) ** nl_out;
            v = v_drv * 10.0 ** (lmax_out * u / (1.0 + u) / 20.0);
        end
        return v;
    endfunction

    assign pin_w = 1e-3 * 10.0 ** (pin_dbm / 10.0);
    assign emf   = $sqrt(8.0 * R0 * pin_w);

    caepa60_stage #(
        .g(g_drv), .f1(f1_drv), .q1(q1_drv), .f2(f2_drv), .q2(q2_drv), .a(a_drv),
        .vsat(vsat_drv), .p(p_drv), .iq(iq_drv), .di(di_drv), .vk(vk_drv), .m(m_drv)
    ) driver (
        .freq(freq), .vin(emf), .gain(gain_driver), .vout(v_driver), .icc(icc_driver)
    );

    assign v_interstage = interstage(v_driver);

    caepa60_stage #(
        .g(g_out), .f1(f1_out), .q1(q1_out), .f2(f1_out), .q2(0.0), .a(a_out),
        .vsat(vsat_out), .p(p_out), .iq(iq_out), .di(di_out), .vk(vk_out), .m(m_out)
    ) output_stage (
        .freq(freq), .vin(v_interstage), .gain(gain_output), .vout(v_out), .icc(icc_output)
    );

    assign pout_w   = v_out * v_out / (2.0 * R0);
    assign pout_dbm = 10.0 * $log10(pout_w / 1e-3);
    assign gain_db  = pout_dbm - pin_dbm;
    assign icc      = icc_driver + icc_output;
    assign pae_pct  = 100.0 * (pout_w - pin_w) / (vcc * icc);

endmodule

// ----------------------------------------------------------------------------
// Detector, threshold taps, comparator and test logic
// ----------------------------------------------------------------------------
// reading = r0 + nvt ln I0(c vout / nvt), the law of an emitter follower
// peak detector whose base sees c times the RFOUT amplitude vout. The taps
// are the string's DC voltages above DET_N. The comparator is ideal, since
// it only decides between two DC levels here.

module caepa60_sense (
    input  var real  pout_dbm,
    input  wire      tclk,
    input  wire      test_en,
    output var real  reading,   // V, DET_P - DET_N
    output wire      tap_sel,
    output wire [1:0] flag
);

    `include "caepa60_params.svh"

    localparam real R0 = 50.0;

    function automatic real ln_bessel_i0(input real x);
        real term, sum;
        int  k;
        term = 1.0;
        sum  = 1.0;
        for (k = 1; k < 400 && term > 1e-17 * sum; k++) begin
            term = term * (x / (2.0 * k)) * (x / (2.0 * k));
            sum  = sum + term;
        end
        return $ln(sum);
    endfunction

    real v_out, tap;
    wire cmp;

    assign v_out   = $sqrt(2.0 * R0 * 1e-3 * 10.0 ** (pout_dbm / 10.0));
    assign reading = r0_det + nvt_det * ln_bessel_i0(c_det * v_out / nvt_det);
    assign tap     = tap_sel ? tap_high : tap_low;
    assign cmp     = reading > tap;

    caepa60_test logic_under_test (
        .tclk(tclk), .test_en(test_en), .cmp(cmp), .tap_sel(tap_sel), .flag(flag)
    );

endmodule

// ----------------------------------------------------------------------------
// Whole macro
// ----------------------------------------------------------------------------

module caepa60_model (
    input  var real  pin_dbm,
    input  var real  freq,
    input  wire      tclk,
    input  wire      test_en,
    output var real  pout_dbm,
    output var real  gain_db,
    output var real  pae_pct,
    output var real  icc,
    output var real  reading,
    output wire [1:0] flag
);

    wire tap_sel;

    caepa60_rf rf (
        .pin_dbm(pin_dbm), .freq(freq), .pout_dbm(pout_dbm), .gain_db(gain_db),
        .pae_pct(pae_pct), .icc(icc)
    );

    caepa60_sense sense (
        .pout_dbm(pout_dbm), .tclk(tclk), .test_en(test_en), .reading(reading),
        .tap_sel(tap_sel), .flag(flag)
    );

endmodule

`default_nettype wire
