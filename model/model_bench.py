"""Fits the line model at one corner from block simulations and compares it with whole-core cycles, both on the
converged solver setting."""

import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import spice  # noqa: E402
import transfer  # noqa: E402
from equations import Parameters, code_sigma, fit_stage_delay, line_fit, straight_line, worst_error  # noqa: E402
from waves import WaveError, crossings, first_after, read_wrdata  # noqa: E402

# The model's figure is its agreement with the transistors, so its launches and whole-core cycles take the
# converged setting, on which halving the step moves a whole-core code at the five levels by at most 1 LSB.
NUMERICS = spice.CONVERGED
# make model-halving runs the five whole-core cycles again with half the step
HALVED = spice.Numerics(spice.CONVERGED.solver, "2.5p")

FIT_RAILS = [0.80, 1.00, 1.20]
LEVELS = [0.80, 0.85, 0.95, 1.05, 1.20]
TABLE_RAILS = [0.80] + list(transfer.POINTS)
FINE_STEP_RANGE = (0.80, 1.00)

# a short launch shows enough taps for a stage delay, not the turn
SHORT_STOP = spice.FIRST_EDGE + 2.0e-9
TEMPERATURES = [-20, 105]
MISMATCH_SEEDS = range(1, 5)
MISMATCH_RAIL = 1.00
NOISE_TAP = 20


def launch_probes():
    return ["launch", "xrx.clk_b"] + [name for k in range(1, spice.TAPS + 1) for name in (f"i{k}", f"n{k}")]


def edge_slope(time, value, level, after):
    """|dV/dt| at the first falling crossing of level after the given time."""
    crossing = first_after(crossings(time, value, level, rising=False), after)
    if crossing is None:
        raise WaveError(f"no falling crossing of {level:.3f} V")
    index = int(np.searchsorted(time, crossing))
    if index < 1 or index >= len(time):
        raise WaveError("the crossing lies at the end of the record")
    return float(abs(value[index] - value[index - 1]) / (time[index] - time[index - 1]))


def stage_text():
    """The line's stage subcircuit, as the schematic gives it."""
    lines, inside = [], False
    for line in (ROOT / "ip/line.spice").read_text().splitlines():
        if line.startswith(".subckt line_stage"):
            inside = True
        if inside:
            lines.append(line)
        if inside and line.startswith(".ends"):
            return "\n".join(lines)
    raise WaveError("ip/line.spice has no line_stage subcircuit")


def noise_deck(header_text, netlist, body, analysis):
    return "\n".join([
        "* noise of one block at the switching point of a node",
        header_text,
        f".include {netlist}",
        f".include {spice.STDCELLS}",
        ".option method=gear reltol=1e-4",
        body,
        ".control",
        analysis,
        ".endc",
        ".end",
    ]) + "\n"


def switching_bias(folder, name, header_text, netlist, body, source, stop, node, level):
    """The source's value at which the node crosses level in a dc sweep."""
    analysis = f"dc {source} 0 {stop:.4f} 0.5m\nwrdata {name}.txt {node}"
    spice.run(folder, name, noise_deck(header_text, netlist, body.format(bias=0), analysis))
    data = np.loadtxt(folder / f"{name}.txt")
    sweep, value = data[:, 0], data[:, 1]
    below = np.nonzero(np.diff(np.sign(value - level)) != 0)[0]
    if below.size != 1:
        raise WaveError(f"{name}: {node} crosses {level:.3f} V {below.size} times in the sweep")
    j = below[0]
    return float(sweep[j] + (level - value[j]) * (sweep[j + 1] - sweep[j]) / (value[j + 1] - value[j]))


def output_noise(folder, name, header_text, netlist, body, source, node, bias):
    """Noise at the node in V rms from 100 kHz to 1 THz, with the source at the node's switching point."""
    analysis = "\n".join([
        f"noise {node} {source} dec 10 1e5 1e12",
        "setplot noise2",
        "print onoise_total",
    ])
    log = spice.run(folder, name, noise_deck(header_text, netlist, body.format(bias=bias), analysis))
    for line in log.splitlines():
        words = line.replace("=", " ").split()
        if words[:1] == ["onoise_total"] and len(words) == 2:
            return float(words[1])
    raise WaveError(f"{name}: no onoise_total in the log")


STAGE_BODY = """Vmon vmon_rail 0 {{vmon}}
Vdd vdd_core 0 {{vdd}}
Vclear clear 0 0
Vstrobe strobe_idle 0 0
Vin prev 0 dc {bias} ac 1
* the stage and its next one, each tap loaded by an idle flip-flop
Xstage prev i n clear vmon_rail 0 line_stage
Xnext n i_next n_next clear vmon_rail 0 line_stage
Xtap n i strobe_idle q vdd_core 0 saff
Xtap_next n_next i_next strobe_idle q_next vdd_core 0 saff"""

RX_BODY = """Vdd vdd_core 0 {{vdd}}
Vclk clk_source 0 dc {bias} ac 1
Rclk clk_source clk_in 50
Xrx clk_in launch clear strobe_root clk_logic vdd_core 0 rx
Xroot_load root_b strobe_root vdd_core 0 sg13g2_inv_4
Xlogic_load logic_b clk_logic vdd_core 0 sg13g2_inv_4"""


def main():
    try:
        folder, header_path, netlist, high = spice.settings()
        corner = spice.setting("CORNER")
        probes = launch_probes()

        def launch(name, text, stop):
            run = folder / name
            run.mkdir(exist_ok=True)
            spice.run(run, "launch", spice.launch_deck(text, netlist, probes, 8e-9, stop, numerics=NUMERICS))
            return read_wrdata(run / "launch.txt", probes)

        def core(rail):
            return transfer.core_cycle(folder, header_path, netlist, rail, high, NUMERICS)

        def fit_point(rail, reference):
            waves = launch(f"fit_{transfer.rail_name(rail)}", spice.header(header_path, vmon=rail),
                           transfer.LAUNCH_STOP)
            delays = transfer.tap_delays(waves, high)
            _, leaves, strobe, _ = reference.result()
            tap = transfer.boundary_tap(delays, float(np.mean(leaves)))
            offset = transfer.aperture(folder / f"fit_{transfer.rail_name(rail)}" / "aperture",
                                       spice.header(header_path), netlist, strobe,
                                       transfer.tap_edge(waves, high, tap), high)
            # clk_b falls at the clock edge, ahead of the launch
            slopes = (edge_slope(waves["time"], waves[f"i{NOISE_TAP}"], rail / 2, spice.launch_time(waves, high)),
                      edge_slope(waves["time"], waves["xrx.clk_b"], high / 2, spice.FIRST_EDGE - 0.5e-9))
            return line_fit(delays), offset, slopes

        def short_fit(name, text):
            waves = launch(name, text, SHORT_STOP)
            return transfer.tap_delays(waves, high)

        def halved_core(rail):
            return transfer.core_cycle(folder / "halved", header_path, netlist, rail, high, HALVED)[0]

        halving = os.environ.get("MODEL_HALVING") == "1"
        if halving:
            (folder / "halved").mkdir(exist_ok=True)
        # the cycle that the fit points wait on is queued first, so it always has a worker
        with ThreadPoolExecutor(spice.WORKERS) as pool:
            cores = {rail: pool.submit(core, rail) for rail in [LEVELS[-2]] + LEVELS[:-2] + LEVELS[-1:]}
            reference = cores[LEVELS[-2]]
            fits = [pool.submit(fit_point, rail, reference) for rail in FIT_RAILS]
            temperatures = {}
            mismatch = []
            # the short launches at the temperature ends and with mismatch feed only the datasheet, so
            # CI leaves them out (make model-extras)
            if corner == "typical" and os.environ.get("MODEL_EXTRAS") == "1":
                temperatures = {(temp, rail): pool.submit(short_fit, f"temp{temp}_{transfer.rail_name(rail)}",
                                                          spice.header(header_path, vmon=rail, temp=temp))
                                for temp in TEMPERATURES for rail in FIT_RAILS}
                mismatch = [pool.submit(short_fit, f"seed{seed}",
                                        spice.header(header_path, vmon=MISMATCH_RAIL, mismatch=True, seed=seed))
                            for seed in MISMATCH_SEEDS]
            # the cycles at half the step are queued last, and only for make model-halving
            halved = {rail: pool.submit(halved_core, rail) for rail in LEVELS} if halving else {}
            cores = {rail: job.result() for rail, job in cores.items()}
            halved = {rail: job.result() for rail, job in halved.items()}
            fits = [job.result() for job in fits]
            temperatures = {key: line_fit(job.result())[1] for key, job in temperatures.items()}
            mismatch = [job.result() for job in mismatch]

        # stage delay law, tap 1 and the turn
        taus = np.array([tau for (_, tau, _), _, _ in fits])
        tau0, vt, alpha = fit_stage_delay(FIT_RAILS, taus)
        first_offset, first_slope = straight_line(taus, [first for (first, _, _), _, _ in fits])
        turns = [turn / tau for (_, tau, turn), _, _ in fits if np.isfinite(turn)]
        if not turns:
            raise WaveError("no fit launch reached past the turn")
        aperture_offset, aperture_slope = straight_line(taus, [offset for _, offset, _ in fits])

        leaves = np.array([leaves for _, leaves, _, _ in cores.values()])
        window = float(np.mean(leaves))
        model = Parameters(tau0=tau0, vt=vt, alpha=alpha, first_offset=first_offset, first_slope=first_slope,
                           turn_ratio=float(np.mean(turns)), window=window,
                           leaf_offsets=np.mean(leaves, axis=0) - window,
                           aperture_offset=aperture_offset, aperture_slope=aperture_slope)

        model_codes = {rail: model.code(rail) for rail in LEVELS}
        core_codes = {rail: code for rail, (code, _, _, _) in cores.items()}
        error = worst_error(model_codes, core_codes)
        fine_step = model.widest_step(*FINE_STEP_RANGE)

        # noise at the switching points, over the edge rate there
        noise = folder / "noise"
        noise.mkdir(exist_ok=True)
        base = spice.header(header_path, vmon=MISMATCH_RAIL)
        stage_body = stage_text() + "\n" + STAGE_BODY
        bias = switching_bias(noise, "stage_sweep", base, netlist, stage_body, "Vin", MISMATCH_RAIL, "v(i)",
                              MISMATCH_RAIL / 2)
        stage_noise = output_noise(noise, "stage_noise", base, netlist, stage_body, "Vin", "v(i)", bias)
        bias = switching_bias(noise, "rx_sweep", base, netlist, RX_BODY, "Vclk", high, "v(xrx.clk_b)", high / 2)
        rx_noise = output_noise(noise, "rx_noise", base, netlist, RX_BODY, "Vclk", "v(xrx.clk_b)", bias)
        middle = FIT_RAILS.index(MISMATCH_RAIL)
        stage_jitter = stage_noise / fits[middle][2][0]
        rx_jitter = rx_noise / fits[middle][2][1]
    except (spice.SpiceError, WaveError, ValueError, OSError) as error_found:
        print(f"model: {error_found}", file=sys.stderr)
        return 1

    print(f"tau0_ps = {tau0 * 1e12:.4f}")
    print(f"vt_v = {vt:.4f}")
    print(f"alpha = {alpha:.4f}")
    print(f"first_offset_ps = {first_offset * 1e12:.2f}")
    print(f"first_slope = {first_slope:.4f}")
    print(f"turn_ratio = {model.turn_ratio:.4f}")
    print(f"window_ns = {window * 1e9:.4f}")
    print(f"leaf_skew_ps = {np.ptp(model.leaf_offsets) * 1e12:.2f}")
    print(f"aperture_offset_ps = {aperture_offset * 1e12:.2f}")
    print(f"aperture_slope = {aperture_slope:.4f}")
    for rail, tau, (_, offset, _) in zip(FIT_RAILS, taus, fits):
        print(f"fit_tau_{transfer.rail_name(rail)}_ps = {tau * 1e12:.3f}")
        print(f"fit_aperture_{transfer.rail_name(rail)}_ps = {offset * 1e12:.1f}")
    for rail in TABLE_RAILS:
        print(f"model_tau_{transfer.rail_name(rail)}_ps = {model.tau(rail) * 1e12:.3f}")
        print(f"model_code_{transfer.rail_name(rail)} = {model.code(rail)}")
        print(f"duty_{transfer.rail_name(rail)}_lsb_per_percent = {model.duty_sensitivity(rail):.3f}")
    for rail in LEVELS:
        print(f"level_model_{transfer.rail_name(rail)} = {model_codes[rail]}")
        print(f"level_core_{transfer.rail_name(rail)} = {core_codes[rail]}")
    print(f"worst_error_lsb = {error}")
    # the whole-core cycles above are the converged ones, so the converged row reads the same comparison
    print(f"converged_error_lsb = {error}")
    if halved:
        for rail in LEVELS:
            print(f"level_halved_{transfer.rail_name(rail)} = {halved[rail]}")
        print(f"halving_change_lsb = {max(abs(halved[rail] - core_codes[rail]) for rail in LEVELS)}")
    # with the bank's decision time, the logic's q arrival at the lowest level
    print(f"latest_leaf_after_clk_logic_{transfer.rail_name(LEVELS[0])}_ns = {cores[LEVELS[0]][3] * 1e9:.4f}")
    print(f"max_step_below_1v00_mv = {fine_step * 1e3:.3f}")
    for (temp, rail), tau in sorted(temperatures.items()):
        print(f"tau_{'m' if temp < 0 else ''}{abs(temp)}c_{transfer.rail_name(rail)}_ps = {tau * 1e12:.3f}")
    if mismatch:
        stages = np.diff(np.array(mismatch), axis=1)
        crossed = np.all(np.isfinite(stages), axis=0)
        crossed[0] = False
        if np.sum(crossed) < 4:
            print("model: too few taps crossed in the mismatch launches", file=sys.stderr)
            return 1
        stage_sigma = float(np.sqrt(np.mean(np.var(stages[:, crossed], axis=0, ddof=1))))
        tau = model.tau(MISMATCH_RAIL)
        print(f"stage_sigma_ps = {stage_sigma * 1e12:.3f}")
        print(f"code_sigma_1v00_lsb = {code_sigma(model.code(MISMATCH_RAIL), stage_sigma, tau):.3f}")
    # estimates: ngspice has no periodic noise analysis
    tau = model.tau(MISMATCH_RAIL)
    print(f"stage_jitter_estimate_fs = {stage_jitter * 1e15:.2f}")
    print(f"rx_jitter_estimate_fs = {rx_jitter * 1e15:.2f}")
    code = model.code(MISMATCH_RAIL)
    print(f"code_jitter_estimate_1v00_lsb = {code_sigma(code, stage_jitter, tau, np.sqrt(2) * rx_jitter):.4f}")
    print(f"ngspice_cpu_min = {spice.children_cpu_minutes():.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
