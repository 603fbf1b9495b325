# ----------------------------------------------------------------------------
# model.py  block runs, fits and check of the real-number model
# ----------------------------------------------------------------------------
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, os.getcwd())
from measure import compression, model_fit, waveform, window
from measure.errors import MeasureError

SENTINEL         = 1e29            # the decks' value for a failed meas
CARRIER_HZ       = 60.5e9
# Block levels are set as the output that the chain would give if it were
# linear; the level at -6 only brings the sweep up to the first read one.
# Above 12 the levels go on to full drive where the chain's gain asks for it.
SMALL_DB         = -31.0
BLOCK_DB         = [-6.0] + list(np.arange(-4.0, 12.5, 1.0))
DETECTOR_DBM     = np.arange(-12.0, 10.0, 3.0)          # at RFOUT
DETECTOR_TAU     = 4e-9            # slowest DET pin settling, at slow_hot
DETECTOR_AGREE   = 0.003           # settled estimates one window apart, of the reading
DETECTOR_WINDOWS = (8, 5, 20)      # first level, least and most windows a level
DETECTOR_STEP    = 3e-12
BLOCK_HOLD       = 0.6e-9          # model_blocks.sp
BLOCK_STEP       = 0.5e-12
CHAIN_HOLDS      = (2e-9, 3e-9)    # model_chain.sp, lead to the first held level and the others
CHAIN_EXTRA      = 6               # windows a reference level may be held longer
CHAIN_STEP       = 0.5e-12
AGREEMENT_DB     = 0.3             # transient small-signal gain against the AC gain
FIT_DB           = 0.1             # worst gain fit over the band
DRIFT_DB         = 0.05            # reference levels still to drift
SETTLE_DRIFT_DB  = 0.04            # a reference level is held until under this drift
SWEEP_DBM        = (-40.0, 5.0, 0.05)
MODEL_SOURCES    = ("model/caepa60_model.sv", "model/caepa60_model_tb.sv", "rtl/caepa60_test.sv")
OUTPUT_NX        = 10
TIME_SLACK       = 2e-12           # timing slack of a stop


class BenchError(MeasureError):
    pass


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def run(command, log, cwd):
    with open(log, "w") as stream:
        status = subprocess.run(command, cwd=cwd, stdout=stream,
                                stderr=subprocess.STDOUT).returncode
    if status != 0:
        raise BenchError(f"{' '.join(command)} exited with {status}, see {log}")


def deck(template, run_dir, name, setup, **fields):
    text = Path(template).read_text().replace("@SETUP@", setup)
    for key, value in fields.items():
        text = text.replace(f"@{key}@", str(value))
    if "@" in text.replace("$&", ""):
        raise BenchError(f"{template}: a field is left unfilled")
    path = run_dir / name
    path.write_text(text)
    return path


DECK_MINUTES = {}


def ngspice(path, run_dir):
    log = path.with_suffix(".log")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    run(["ngspice", "-b", path.name], log, run_dir)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    DECK_MINUTES[path.name] = (after.ru_utime + after.ru_stime
                               - before.ru_utime - before.ru_stime) / 60
    text = log.read_text(errors="replace")
    for marker in ("Error", "error:", "imestep too small"):
        if marker in text:
            raise BenchError(f"{path.name}: '{marker}' in {log.name}")


def check_times(t_end, planned, stops, step, what):
    """Each level must last as long as the sweep planned it.

    ngspice can print 'Too many iterations without convergence' at a stop
    condition and carry on, so the time reached, not the log, is the test.
    Each stop lands up to one time step after its time.
    """
    lengths = np.diff(np.concatenate([[0.0], np.asarray(t_end, dtype=float)]))
    late = lengths - np.asarray(planned, dtype=float)
    if (late < -TIME_SLACK).any() or (late > np.asarray(stops) * step + TIME_SLACK).any():
        raise BenchError(f"the {what} did not reach the end of every level")


def amplitude(sin, cos):
    sin, cos = np.asarray(sin), np.asarray(cos)
    if (np.abs(sin) >= SENTINEL).any() or (np.abs(cos) >= SENTINEL).any():
        raise BenchError("a meas failed in the deck")
    return 2 * np.hypot(sin, cos)


def emf(pin_dbm):
    return np.sqrt(0.4 * 10 ** (np.asarray(pin_dbm) / 10))


FULL_PARAMS = re.compile(r"^\.param\s+p1db_input_tt\s*=\s*(\S+)\s*$"
                         r"|^\.param\s+full_dbm\s*=\s*\{p1db_input_tt\s*\+\s*(\S+)\}\s*$",
                         re.MULTILINE)


def full_drive_dbm(path):
    """The macro's full drive, available at RFIN, as the macro bench sets it."""
    found = FULL_PARAMS.findall(Path(path).read_text())
    p1db = [float(first) for first, _ in found if first]
    above = [float(second) for _, second in found if second]
    if len(p1db) != 1 or len(above) != 1:
        raise BenchError(f"{path}: p1db_input_tt and full_dbm = {{p1db_input_tt + X}} "
                         "must each be set once")
    return round(p1db[0] + above[0], 6)


def detector_law(root, run_dir, header, netlist):
    """The detector's law fitted to its settled readings, and the taps."""
    count = DETECTOR_DBM.size
    level_lines = "\n".join([f"let level = vector({count})"]
                            + [f"let level[{k}] = {value:.4f}"
                               for k, value in enumerate(DETECTOR_DBM)])
    ngspice(deck(root / "benches/model_detector.sp", run_dir, "model_detector.sp",
                 "\n".join(f".include {path}"
                           for path in (header, netlist, root / "benches/fixture.inc")),
                 FIRST=f"{DETECTOR_DBM[0]:.4f}", LEVELS=level_lines, COUNT=count,
                 TAU=f"{DETECTOR_TAU:.6g}", AGREE=f"{DETECTOR_AGREE:.6g}",
                 FIRST_WINDOWS=DETECTOR_WINDOWS[0], LEAST_WINDOWS=DETECTOR_WINDOWS[1],
                 MOST_WINDOWS=DETECTOR_WINDOWS[2]), run_dir)
    detector = waveform.read_wrdata(run_dir / "model_detector.txt",
                                    ("out_sin", "out_cos", "det_first", "det_prev", "det_last",
                                     "tap_low", "tap_high", "spacing", "t_end", "windows",
                                     "settled"))
    for name in ("out_sin", "out_cos", "det_first", "det_prev", "det_last"):
        if (np.abs(detector[name]) >= SENTINEL).any():
            raise BenchError(f"a meas of {name} failed in the deck")
    unsettled = DETECTOR_DBM[detector["settled"] < 0.5]
    if unsettled.size:
        raise BenchError(f"the detector levels at {', '.join(f'{v:+.0f}' for v in unsettled)} dBm "
                         f"did not settle within {DETECTOR_WINDOWS[2]} windows")
    check_times(detector["t_end"], detector["windows"] * detector["spacing"],
                detector["windows"], DETECTOR_STEP, "detector sweep")
    pout_detector = waveform.power_dbm(amplitude(detector["out_sin"], detector["out_cos"]))
    reading = np.array([compression.settled_value(first, prev, last, spacing, DETECTOR_TAU)
                        for first, prev, last, spacing in zip(
                            detector["det_first"], detector["det_prev"], detector["det_last"],
                            detector["spacing"])])
    law = model_fit.fit_detector(pout_detector, reading)
    fitted = model_fit.detector_reading(np.sqrt(0.1 * 10 ** (pout_detector / 10)),
                                        law.r0, law.c, law.nvt)
    for power, value, expected, held in zip(pout_detector, reading, fitted, detector["windows"]):
        print(f"# detector at {power:+.2f} dBm: {1e3 * value:.2f} mV settled, "
              f"law {1e3 * expected:.2f} mV, held {held:.0f} windows")
    return law, {"r0_det": law.r0, "c_det": law.c, "nvt_det": law.nvt,
                 "tap_low": float(detector["tap_low"][0]),
                 "tap_high": float(detector["tap_high"][0])}



def detector_edges(params):
    """The model's window edges where its detector law meets each tap."""
    edges = [model_fit.detector_edge_dbm(params[tap], params["r0_det"], params["c_det"],
                                         params["nvt_det"]) for tap in ("tap_low", "tap_high")]
    return edges, window.edge_error(*edges)


def prepare():
    """Run folder, header and netlist of this run, with ngspice's .spiceinit."""
    run_dir = Path(os.environ["SIGNOFF_DIR"])
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()

    # ngspice reads the OSDI models from .spiceinit in its own folder
    osdi = [f"osdi {kit / name}" for name in
            ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")]
    (run_dir / ".spiceinit").write_text("\n".join(
        ["set num_threads=1", "set ng_nomodcheck", "set norefvalue"] + osdi) + "\n")
    return run_dir, header, netlist


def print_cpu():
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    for name, minutes in DECK_MINUTES.items():
        print(f"# {name}: {minutes:.3f} CPU minutes")
    print(f"cpu_min = {sum(u.ru_utime + u.ru_stime for u in usage) / 60:.3f}")


def detector_only():
    """The detector law alone and the model's window edges from it.

    The edges come from the law's values as the parameter file rounds them,
    so they equal those of the model that the whole model bench writes.
    """
    root = Path.cwd()
    run_dir, header, netlist = prepare()
    law, params = detector_law(root, run_dir, header, netlist)
    model_fit.write_params(run_dir / "detector_params.svh", params,
                           "// detector law of benches/model.py --detector, do not edit")
    params = model_fit.read_params(run_dir / "detector_params.svh")
    edges, edge_error = detector_edges(params)

    for name, value in params.items():
        print(f"{name} = {value:.{model_fit.DIGITS}g}")
    print(f"detector_fit_db = {law.worst_db:.4f}")
    print(f"edge_low_dbm = {edges[0]:.4f}")
    print(f"edge_high_dbm = {edges[1]:.4f}")
    print(f"edge_error_db = {edge_error:.4f}")
    print_cpu()


def fit_params(root, run_dir, header, netlist, vcc):
    """Block runs and fits of every parameter, and the figures of the fits."""

    split = run_dir / "model_split.spice"
    split.write_text(model_fit.split_chain((root / "cells/amplifier.spice").read_text(),
                                           "amplifier", "xout", "dc", "oin"))
    includes = [header, netlist, split, root / "benches/fixture.inc"]
    setup = "\n".join(f".include {path}" for path in includes)

    params = {}

    # ------------------------------------------------------------------------
    # Small signal, both stages apart
    # ------------------------------------------------------------------------
    ngspice(deck(root / "benches/model_sparams.sp", run_dir, "model_sparams.sp", setup), run_dir)
    names = [f"s_{i}_{j}" for i in range(1, 5) for j in range(1, 5)]
    band = waveform.read_wrdata(run_dir / "model_band.txt", names)
    freq = band["frequency"]
    s = np.empty((freq.size, 4, 4), dtype=complex)
    for i in range(4):
        for j in range(4):
            s[:, i, j] = band[f"s_{i + 1}_{j + 1}"]
    cascade = model_fit.join_ports(s)
    carrier = int(np.argmin(np.abs(freq - CARRIER_HZ)))
    if abs(freq[carrier] - CARRIER_HZ) > 1e6:
        raise BenchError("the band has no point at the carrier")

    driver_gain = model_fit.fit_resonances(freq, 20 * np.log10(np.abs(cascade.driver)), 2)
    output_gain = model_fit.fit_resonances(freq, 20 * np.log10(np.abs(cascade.output)), 1)
    for name, fit in (("driver", driver_gain), ("output", output_gain)):
        if fit.worst_db > FIT_DB:
            raise BenchError(f"{name} gain fit misses by {fit.worst_db:.3f} dB, "
                             f"at most {FIT_DB} dB allowed")
    chain_ac_db = float(20 * np.log10(np.abs(cascade.chain[carrier])))

    harmonics = waveform.read_wrdata(run_dir / "model_harmonics.txt", ["s_2_2", "s_3_3"])
    h_freq = harmonics["frequency"]
    load = model_fit.Z0 * (1 + harmonics["s_3_3"]) / (1 - harmonics["s_3_3"])
    source = model_fit.Z0 * (1 + harmonics["s_2_2"]) / (1 - harmonics["s_2_2"])
    load_network = model_fit.fit_network(h_freq, load)
    source_network = model_fit.fit_network(h_freq, source)
    open_circuit = cascade.driver[carrier] * (source[0] + load[0]) / load[0]

    # ------------------------------------------------------------------------
    # AM-AM and supply current, both stages apart
    # ------------------------------------------------------------------------
    networks = run_dir / "model_networks.spice"
    digits = model_fit.DIGITS
    networks.write_text(model_fit.network_lines("driver_load", load_network)
                        + model_fit.network_lines("output_source", source_network)
                        + f".param emf_ratio = {abs(open_circuit):.{digits}g}\n"
                        + f".param emf_phase = {np.angle(open_circuit):.{digits}g}\n"
                        + f".param emf_degrees = {np.angle(open_circuit, deg=True):.{digits}g}\n")
    full_dbm = full_drive_dbm(root / "benches/macro_drive.inc")
    top_db = max(BLOCK_DB[-1], float(np.ceil(full_dbm + chain_ac_db)))
    block_db = BLOCK_DB + list(np.arange(BLOCK_DB[-1] + 1.0, top_db + 0.5, 1.0))
    levels = np.concatenate([[SMALL_DB], block_db]) - chain_ac_db
    if levels[-1] < full_dbm - 1e-9:
        raise BenchError(f"the block runs stop at {levels[-1]:.2f} dBm, under full drive "
                         f"({full_dbm:.2f} dBm)")
    level_lines = "\n".join([f"let level = vector({levels.size})"]
                            + [f"let level[{k}] = {value:.4f}" for k, value in enumerate(levels)])
    ngspice(deck(root / "benches/model_blocks.sp", run_dir, "model_blocks.sp",
                 setup + f"\n.include {networks}", FIRST=f"{levels[0]:.4f}",
                 LEVELS=level_lines, COUNT=levels.size), run_dir)
    columns = ("pin_dbm", "t_end", "drv_sin", "drv_cos", "in_sin", "in_cos", "cur_sin", "cur_cos",
               "out_sin", "out_cos", "drv_dc", "out_dc", "driver_ac", "output_ac")
    blocks = waveform.read_wrdata(run_dir / "model_blocks.txt", columns)
    for name in ("drv_dc", "out_dc"):
        if (np.abs(blocks[name]) >= SENTINEL).any():
            raise BenchError(f"a meas of {name} failed in the deck")
    if not np.allclose(blocks["pin_dbm"], levels, atol=1e-3):
        raise BenchError("the block sweep did not reach every level")
    check_times(blocks["t_end"], np.full(levels.size, BLOCK_HOLD), 1, BLOCK_STEP, "block sweep")
    v_source = emf(blocks["pin_dbm"])
    v_interstage = amplitude(blocks["drv_sin"], blocks["drv_cos"])
    v_input = amplitude(blocks["in_sin"], blocks["in_cos"])
    v_output = amplitude(blocks["out_sin"], blocks["out_cos"])
    amplitude(blocks["cur_sin"], blocks["cur_cos"])
    z_input = ((blocks["in_sin"] + 1j * blocks["in_cos"])
               / (blocks["cur_sin"] + 1j * blocks["cur_cos"]))
    shift_db = model_fit.load_shift_db(z_input, source[0], load[0])
    driver_ac = float(blocks["driver_ac"][0])
    output_ac = float(blocks["output_ac"][0])

    small = {"driver": v_interstage[0] / v_source[0] / driver_ac,
             "output": v_output[0] / v_input[0] / output_ac}
    for name, ratio in small.items():
        error = 20 * np.log10(ratio)
        print(f"{name}_small_error_db = {error:.4f}")
        if abs(error) > AGREEMENT_DB:
            raise BenchError(f"{name} transient small-signal gain lies {error:.3f} dB from its "
                             f"AC gain, at most {AGREEMENT_DB} dB allowed")

    # the level after the small-signal one only brings the sweep up
    swept = slice(2, None)
    driver_law = model_fit.fit_compression(v_source[swept], v_interstage[swept], driver_ac,
                                           least_db=0.3)
    output_law = model_fit.fit_compression(v_input[swept], v_output[swept], output_ac)
    driver_supply = model_fit.fit_supply(v_source[swept], blocks["drv_dc"][swept])
    output_supply = model_fit.fit_supply(v_input[swept], blocks["out_dc"][swept])
    shift = model_fit.fit_load_shift(v_input[swept], shift_db[swept])
    for k in range(levels.size):
        print(f"# block level {levels[k]:+7.2f} dBm: interstage {v_interstage[k]:.4f} V, "
              f"output stage in {v_input[k]:.4f} V out {v_output[k]:.4f} V, "
              f"input {z_input[k].real:.2f}{z_input[k].imag:+.2f}j ohm, "
              f"shift {shift_db[k]:+.3f} dB, driver {1e3 * blocks['drv_dc'][k]:.2f} mA, "
              f"output {1e3 * blocks['out_dc'][k]:.2f} mA")

    params.update({
        "g_drv": driver_gain.gain,
        "f1_drv": driver_gain.centres[0], "q1_drv": driver_gain.qualities[0],
        "f2_drv": driver_gain.centres[1], "q2_drv": driver_gain.qualities[1],
        "a_drv": driver_law.a, "vsat_drv": driver_law.vsat, "p_drv": driver_law.p,
        "iq_drv": driver_supply.iq, "di_drv": driver_supply.di, "vk_drv": driver_supply.vk,
        "m_drv": driver_supply.m,
        "g_out": output_gain.gain,
        "f1_out": output_gain.centres[0], "q1_out": output_gain.qualities[0],
        "a_out": output_law.a, "vsat_out": output_law.vsat, "p_out": output_law.p,
        "iq_out": output_supply.iq, "di_out": output_supply.di, "vk_out": output_supply.vk,
        "m_out": output_supply.m,
        "lmax_out": shift.lmax, "vl_out": shift.vl, "nl_out": shift.n,
    })

    # ------------------------------------------------------------------------
    # Detector law and taps
    # ------------------------------------------------------------------------
    law, detector_params = detector_law(root, run_dir, header, netlist)
    params.update(detector_params)
    params["vcc"] = vcc

    figures = {
        "driver_fit_db": max(driver_gain.worst_db, driver_law.worst_db),
        "output_fit_db": max(output_gain.worst_db, output_law.worst_db),
        "driver_supply_fit_pct": driver_supply.worst_pct,
        "output_supply_fit_pct": output_supply.worst_pct,
        "detector_fit_db": law.worst_db,
        "load_shift_fit_db": shift.worst_db,
        "load_network_miss_ohm": load_network.worst_ohm,
        "source_network_miss_ohm": source_network.worst_ohm,
    }
    return params, figures


def params_only():
    """The parameter files that make model-params commits, and their fits."""
    root = Path.cwd()
    corner = os.environ["SIGNOFF_CORNER"]
    run_dir, header, netlist = prepare()
    params, figures = fit_params(root, run_dir, header, netlist,
                                 float(os.environ["SIGNOFF_VDD"]))
    command = f"signoff sim signoff/caepa60.toml model_params --corner {corner} --samples 0"
    model_fit.write_params(run_dir / "caepa60_params.svh", params,
                           f"// generated by benches/model.py in {command} (make model-params), "
                           "do not edit")
    params = model_fit.read_params(run_dir / "caepa60_params.svh")
    for name, value in params.items():
        print(f"{name} = {value:.{model_fit.DIGITS}g}")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    print_cpu()


def main():
    root = Path.cwd()
    corner = os.environ["SIGNOFF_CORNER"]
    run_dir, header, netlist = prepare()
    full_dbm = full_drive_dbm(root / "benches/macro_drive.inc")

    # ------------------------------------------------------------------------
    # Model in Icarus
    # ------------------------------------------------------------------------
    # The committed parameters of this corner, which the rebuilt check holds
    # equal to those that the block runs of this build give, are copied into
    # the run folder, so that the run's record is whole.
    committed = root / "model" / "params" / corner / "caepa60_params.svh"
    model_fit.read_params(committed)
    shutil.copyfile(committed, run_dir / "caepa60_params.svh")
    run(["iverilog", "-g2012", "-Wall", "-I", str(run_dir), "-s", "caepa60_model_tb",
         "-o", str(run_dir / "model.vvp")] + [str(root / name) for name in MODEL_SOURCES],
        run_dir / "iverilog.log", run_dir)

    def model_sweep(name, start, step, number):
        path = run_dir / name
        path.unlink(missing_ok=True)
        run(["vvp", "-n", str(run_dir / "model.vvp"), "+sweep=power", f"+start={start:.6f}",
             f"+step={step:.6f}", f"+count={number}", f"+freq={CARRIER_HZ:.6g}", f"+out={path}"],
            run_dir / (name + ".log"), run_dir)
        return model_fit.read_sweep(path, ("pin_dbm", "pout_dbm", "gain_db", "pae_pct"))

    low, high, step = SWEEP_DBM
    fine = model_sweep("model_power.csv", low, step, int(round((high - low) / step)) + 1)
    model_small = float(fine["gain_db"][0])
    aim = compression.p1db_referred(fine["pin_dbm"], fine["pout_dbm"], model_small)

    # ------------------------------------------------------------------------
    # Reference on transistors
    # ------------------------------------------------------------------------
    chain_setup = "\n".join(f".include {path}" for path in
                            (header, netlist, root / "cells/amplifier.spice",
                             root / "benches/fixture.inc"))
    ngspice(deck(root / "benches/model_chain.sp", run_dir, "model_chain.sp", chain_setup,
                 AIM=f"{aim.pin_dbm:.4f}", FULL=f"{full_dbm:.4f}", EXTRA_MOST=CHAIN_EXTRA,
                 DRIFT=f"{SETTLE_DRIFT_DB:.6g}",
                 TAU=f"{compression.thermal_tau(OUTPUT_NX):.6g}"), run_dir)
    chain = waveform.read_wrdata(run_dir / "model_chain.txt",
                                 ("used", "pin_dbm", "t_end", "sin_last", "cos_last", "sin_prev",
                                  "cos_prev", "gain_ref", "spacing", "small_pin", "small_sin",
                                  "small_cos", "small_end", "full_pin", "full_end", "full_sin",
                                  "full_cos", "full_sin_prev", "full_cos_prev", "half_sin",
                                  "half_cos", "full_extra", "extra_windows"))
    used = chain["used"] > 0.5
    if not used[0] or (np.diff(used.astype(int)) > 0).any():
        raise BenchError("the reference levels are not one leading block")
    extra = chain["extra_windows"][used]
    check_times(chain["t_end"][used] - CHAIN_HOLDS[0], CHAIN_HOLDS[1] + extra * chain["spacing"][0],
                extra + 2, CHAIN_STEP, "reference")
    order = np.argsort(chain["pin_dbm"][used])
    pin_chain = chain["pin_dbm"][used][order]
    pout_chain = waveform.power_dbm(
        amplitude(chain["sin_last"][used], chain["cos_last"][used]))[order]
    pout_prev = waveform.power_dbm(
        amplitude(chain["sin_prev"][used], chain["cos_prev"][used]))[order]
    chain_gain = float(chain["gain_ref"][0])
    if abs(chain["small_end"][0] - 1e-9) > TIME_SLACK:
        raise BenchError("the reference's small-signal level did not last its hold")
    chain_small = (waveform.power_dbm(amplitude(chain["small_sin"][:1], chain["small_cos"][:1]))[0]
                   - chain["small_pin"][0])
    chain_error = chain_small - chain_gain
    print(f"chain_small_error_db = {chain_error:.4f}")
    if abs(chain_error) > AGREEMENT_DB:
        raise BenchError(f"the reference's transient small-signal gain lies {chain_error:.3f} dB "
                         f"from its AC gain, at most {AGREEMENT_DB} dB allowed")
    reference = compression.p1db_referred(pin_chain, pout_chain, chain_gain)
    tau = compression.thermal_tau(OUTPUT_NX)
    drift = max(abs(compression.remaining_drift(previous, last, chain["spacing"][0], tau))
                for previous, last in zip(pout_prev, pout_chain))
    for level, power, before, longer in zip(pin_chain, pout_chain, pout_prev, extra[order]):
        print(f"# reference {level:+7.2f} dBm in: {power:+7.3f} dBm out, "
              f"gain {power - level:.3f} dB, {power - before:+.4f} dB over the last window, "
              f"held {longer:.0f} windows longer")
    # full drive, held after the last reference level
    full_extra = chain["full_extra"][0]
    check_times([chain["full_end"][0] - chain["t_end"][used][-1]],
                [CHAIN_HOLDS[1] + full_extra * chain["spacing"][0]], full_extra + 1, CHAIN_STEP,
                "reference's full-drive level")
    pout_full = waveform.power_dbm(amplitude(chain["full_sin"][:1], chain["full_cos"][:1]))[0]
    pout_full_prev = waveform.power_dbm(
        amplitude(chain["full_sin_prev"][:1], chain["full_cos_prev"][:1]))[0]
    full_drift = compression.remaining_drift(pout_full_prev, pout_full, chain["spacing"][0], tau)
    half_dbc = float(waveform.power_dbm(amplitude(chain["half_sin"][:1], chain["half_cos"][:1]))[0]
                     - pout_full)
    print(f"# reference {full_dbm:+7.2f} dBm in (full drive): {pout_full:+7.3f} dBm out, "
          f"{pout_full - pout_full_prev:+.4f} dB over the last window, "
          f"held {full_extra:.0f} windows longer")
    drift = max(drift, abs(full_drift))

    if drift > DRIFT_DB:
        raise BenchError(f"a reference level has {drift:.3f} dB still to drift, "
                         f"at most {DRIFT_DB} dB allowed")

    # the model at the reference's own levels, read the same way
    steps = np.diff(pin_chain)
    if steps.size and not np.allclose(steps, 1.0, atol=1e-6):
        raise BenchError("the reference levels are not 1 dB apart")
    same = model_sweep("model_levels.csv", pin_chain[0], 1.0, pin_chain.size)
    model_point = compression.p1db_referred(same["pin_dbm"], same["pout_dbm"], model_small)
    at_full = model_sweep("model_full.csv", full_dbm, 1.0, 2)
    pout_full_model = float(at_full["pout_dbm"][0])

    # ------------------------------------------------------------------------
    # Figures
    # ------------------------------------------------------------------------
    print(f"gain_ac_db = {chain_gain:.4f}")
    print(f"gain_model_db = {model_small:.4f}")
    print(f"reference_drift_db = {drift:.5f}")
    print(f"p1db_model_fine_dbm = {aim.pout_dbm:.4f}")
    print(f"p1db_model_dbm = {model_point.pout_dbm:.4f}")
    print(f"p1db_dbm = {reference.pout_dbm:.4f}")
    print(f"p1db_error_db = {abs(model_point.pout_dbm - reference.pout_dbm):.4f}")
    print(f"pout_full_model_dbm = {pout_full_model:.4f}")
    print(f"pout_full_dbm = {pout_full:.4f}")
    print(f"pout_full_error_db = {pout_full_model - pout_full:.4f}")
    print(f"half_full_dbc = {half_dbc:.2f}")
    print_cpu()


if __name__ == "__main__":
    if sys.argv[1:] == ["--detector"]:
        detector_only()
    elif sys.argv[1:] == ["--params"]:
        params_only()
    elif sys.argv[1:]:
        raise SystemExit(f"usage: {sys.argv[0]} [--params | --detector]")
    else:
        main()
