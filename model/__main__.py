"""Read-path model bench"""

import json
import resource
import sys
import time

import numpy as np

from model import blocks, readpath, timing

# Resolve the first 0.1 ns finely, because the split outruns the offset
# spread within a few tens of picoseconds at every corner.
SENSE_TIMES_NS = np.round(np.concatenate([np.arange(0.0, 0.1, 0.002),
                                          np.arange(0.1, 1.5 + 1e-9, 0.05)]), 4)
GOAL_LOG10 = -6


def main():
    started = time.process_time()
    environment = blocks.Environment.from_os()
    column = environment.netlist_source()
    corner = environment.corner
    blocks.progress(f"model: corner {corner}, {environment.vdd} V, {environment.temp} C, "
                    f"column {column}, bias, control and decoder schematic")

    # simulate the blocks
    blocks.progress("model: read current of row 0, bitlines at VPRE, against supply")
    read = blocks.read_current(environment)
    blocks.progress(f"model: read_ua {read['read_ua']:.2f} ({column} column, run read)")

    blocks.progress("model: bitline capacitance")
    capacitance = blocks.bitline_capacitance(environment)
    blocks.progress(f"model: cbl_wire_ff {capacitance['cbl_wire_ff']:.2f} (netlist capacitors), "
                    f"cbl_ff {capacitance['cbl_ff']:.2f} ({column} column, run cbl)")

    blocks.progress(f"model: offset of {len(blocks.OFFSET_SEEDS)} mismatch samples")
    offset = blocks.offset_spread(environment)
    blocks.progress(f"model: offset mean {offset['offset_mean_mv']:.3f} mV, "
                    f"sigma {offset['offset_sigma_mv']:.3f} mV ({column} column, runs offset/seed*)")

    blocks.progress("model: amplifier noise from .noise, an estimate")
    noise = blocks.sense_noise(environment)
    blocks.progress(f"model: noise_uv_estimate {noise['noise_uv_estimate']:.1f} "
                    f"({column} column, run noise)")

    blocks.progress("model: WL-to-SAE time")
    stages = timing.stage_delays(str(environment.folder))
    sense_time_ns = timing.design_sense_time(str(environment.folder))
    blocks.progress(f"model: t_ws_ns {sense_time_ns:.4f} (control, decoder and pd_control schematic, "
                    f"run stage_control)")

    # split onset behind the decoder's wordline edge
    rate = readpath.split_rate(read["read_ua"] * 1e-6, capacitance["cbl_ff"] * 1e-15)
    blocks.progress("model: split at the sense time with the decoder's wordline edge")
    onset_run = blocks.split_onset(environment, stages["wl_rise_ns"], sense_time_ns)
    onset = readpath.onset_time(rate, sense_time_ns * 1e-9, onset_run["split_onset_mv"] * 1e-3)
    blocks.progress(f"model: split {onset_run['split_onset_mv']:.1f} mV at t_ws, onset {onset * 1e12:.1f} ps "
                    f"({column} column, run onset)")

    # read access, and the split that resolves SO in time for the register
    blocks.progress("model: read access against the transistor slice")
    access = timing.access_figures(str(environment.folder), rate * 1e-6, onset * 1e9)
    blocks.progress(f"model: access {access['model_access_ns']:.3f} ns, slice {access['slice_access_ns']:.3f} ns "
                    f"(schematic with the {column} column, run slice_read)")

    # evaluate the read path
    split = float(readpath.split_at_sense(rate, sense_time_ns * 1e-9, onset))
    required = access["required_split_mv"] * 1e-3
    sigma = readpath.total_sigma(offset["offset_sigma_mv"] * 1e-3, noise["noise_uv_estimate"] * 1e-6)
    mean = offset["offset_mean_mv"] * 1e-3
    log10_pfail = float(readpath.log10_failure_probability(split, mean, sigma, required))
    goal_time = readpath.sense_time_for(rate, mean, sigma, GOAL_LOG10, required, onset)

    timing_curve = readpath.pfail_against_time(rate, mean, sigma, SENSE_TIMES_NS * 1e-9, required, onset)
    supply_curve = readpath.pfail_against_supply(
        np.array(read["read_ua_vs_supply"]) * 1e-6, capacitance["cbl_ff"] * 1e-15,
        sense_time_ns * 1e-9, mean, sigma, required, onset)

    figures = {
        "read_ua": read["read_ua"],
        "vpre_v": read["vpre_v"],
        "cbl_wire_ff": capacitance["cbl_wire_ff"],
        "cbl_ff": capacitance["cbl_ff"],
        "split_rate_mv_ns": rate * 1e-6,
        "t_ws_ns": sense_time_ns,
        "wl_rise_ns": access["wl_rise_ns"],
        "onset_ps": onset * 1e12,
        "split_at_sae_mv": split * 1e3,
        "offset_mean_mv": offset["offset_mean_mv"],
        "offset_sigma_mv": offset["offset_sigma_mv"],
        "noise_uv_estimate": noise["noise_uv_estimate"],
        "sigma_total_mv": sigma * 1e3,
        "required_split_mv": access["required_split_mv"],
        "pfail_log10": log10_pfail,
        "t_ws_at_goal_ps": goal_time * 1e12,
        "access_error_pct": access["access_error_pct"],
        "model_access_ns": access["model_access_ns"],
        "slice_access_ns": access["slice_access_ns"],
        "t_wl_ns": access["t_wl_ns"],
        "t_sae_ns": access["t_sae_ns"],
        "t_strobe_ns": access["t_strobe_ns"],
        "t_cq_ns": access["t_cq_ns"],
        "t_sense_ns": access["t_sense_ns"],
        "setup_ns": access["setup_ns"],
        "setup_min_ns": access["setup_min_ns"],
        "slice_split_mv": min(access["slice_split_one_mv"], access["slice_split_zero_mv"]),
    }
    sources = {
        "read_ua": f"{column} column with schematic bias block, transient at each supply (run read)",
        "vpre_v": "schematic bias block loaded by the read (run read)",
        "cbl_wire_ff": f"sum of the capacitors on BL in the {column} column's netlist",
        "cbl_ff": f"{column} column, charge drawn by a 100 mV ramp with every wordline low (run cbl)",
        "split_rate_mv_ns": "model, read_ua / cbl_ff",
        "t_ws_ns": "schematic pd_control, control and decoder loaded by 16 columns, WL 50 % to SAE 50 % (run stage_control)",
        "wl_rise_ns": "schematic decoder loaded by 16 columns, wordline 10 % to 90 % (run stage_control)",
        "onset_ps": f"model, t_ws less the split of a {column} column read with a wordline of that edge "
                    f"(run onset) over the split rate",
        "split_at_sae_mv": "model, split_rate_mv_ns * (t_ws_ns - onset)",
        "offset_mean_mv": f"{column} column, mismatch runs with seeds "
                          f"{offset['offset_seeds'][0]} to {offset['offset_seeds'][-1]} (runs offset/seed*)",
        "offset_sigma_mv": f"{column} column, same mismatch runs",
        "noise_uv_estimate": f"estimate: .noise of the {column} column's amplifier at balance, output "
                             f"noise over 1 kHz to 100 GHz over the low-frequency gain (run noise)",
        "sigma_total_mv": "model, offset sigma and noise estimate added in power",
        "required_split_mv": f"model, the split whose sense time (SAE to SO, {column} column held at four splits, "
                             f"run stage_sense) meets STROBE less the register's shortest setup (run stage_io)",
        "pfail_log10": "model",
        "access_error_pct": "model against the slice, |model - slice| / slice",
        "model_access_ns": "model, max(t_strobe, t_sae + t_sense) + t_cq from the stage runs",
        "slice_access_ns": f"schematic blocks with the {column} column, CLK 50 % to Q 50 %, slower of a 1 and a 0 "
                           f"(run slice_read)",
        "t_wl_ns": "schematic, CLK to WL at 50 % (run stage_control)",
        "t_sae_ns": "schematic, CLK to SAE at 50 % (run stage_control)",
        "t_strobe_ns": "schematic, CLK to STROBE at 50 % (run stage_control)",
        "t_cq_ns": "schematic data-out register, STROBE to Q (run stage_control)",
        "t_sense_ns": f"{column} column, SAE to SO at the model's split (run stage_sense)",
        "setup_ns": "model, STROBE less the model's SO time",
        "setup_min_ns": "schematic data-out register, shortest SO setup it captures (run stage_io)",
        "slice_split_mv": f"schematic blocks with the {column} column, split at SAE in the slice (run slice_read)",
        "pfail": "model",
        "t_ws_at_goal_ps": "model, shortest t_ws for a pfail of 1e-6 with this corner's other inputs",
    }
    record = {
        "corner": corner,
        "process": environment.process,
        "vdd": environment.vdd,
        "temp": environment.temp,
        "column": column,
        "figures": figures,
        "pfail": readpath.format_probability(log10_pfail),
        "sources": sources,
        "bitline_wire_capacitors": capacitance["cbl_wire_capacitors"],
        "noise_gain": noise["noise_gain"],
        "noise_out_uv": noise["noise_out_uv"],
        "offset_seeds": offset["offset_seeds"],
        "offset_samples_mv": offset["offset_samples_mv"],
        "pfail_vs_time": {
            "t_ws_ns": SENSE_TIMES_NS.tolist(),
            "pfail_log10": timing_curve.tolist(),
            "held": "read current, bitline capacitance, offset, noise and the required split at this corner; "
                    "STROBE follows SAE by the design's delay",
        },
        "access": access,
        "pfail_vs_supply": {
            "vdd": read["supply_v"],
            "read_ua": read["read_ua_vs_supply"],
            "vpre_v": read["vpre_vs_supply"],
            "pfail_log10": supply_curve.tolist(),
            "held": "bitline capacitance, offset, noise, t_ws and the required split at this corner's supply",
        },
    }
    (environment.folder / "model.json").write_text(json.dumps(record, indent=1) + "\n")

    # print the figures
    print(f"pfail = {record['pfail']}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    simulator = resource.getrusage(resource.RUSAGE_CHILDREN)
    blocks.progress(f"model: wrote {environment.folder / 'model.json'}, "
                    f"{time.process_time() - started:.1f} s of CPU in Python, "
                    f"{simulator.ru_utime + simulator.ru_stime:.1f} s in ngspice")


if __name__ == "__main__":
    try:
        main()
    except (blocks.SimulationError, timing.SimulationError, ValueError, OSError) as error:
        print(f"model: failed: {error}", file=sys.stderr)
        sys.exit(1)
