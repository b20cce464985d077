"""Read-path model bench"""

import json
import resource
import sys
import time

import numpy as np

from model import blocks, readpath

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
    sense_time_ns = blocks.design_sense_time(environment)
    blocks.progress(f"model: t_ws_ns {sense_time_ns:.4f} (control and decoder schematic, run sense_time)")

    # evaluate the read path
    rate = readpath.split_rate(read["read_ua"] * 1e-6, capacitance["cbl_ff"] * 1e-15)
    split = float(readpath.split_at_sense(rate, sense_time_ns * 1e-9))
    sigma = readpath.total_sigma(offset["offset_sigma_mv"] * 1e-3, noise["noise_uv_estimate"] * 1e-6)
    mean = offset["offset_mean_mv"] * 1e-3
    log10_pfail = float(readpath.log10_failure_probability(split, mean, sigma))
    goal_time = readpath.sense_time_for(rate, mean, sigma, GOAL_LOG10)

    timing_curve = readpath.pfail_against_time(rate, mean, sigma, SENSE_TIMES_NS * 1e-9)
    supply_curve = readpath.pfail_against_supply(
        np.array(read["read_ua_vs_supply"]) * 1e-6, capacitance["cbl_ff"] * 1e-15,
        sense_time_ns * 1e-9, mean, sigma)

    figures = {
        "read_ua": read["read_ua"],
        "vpre_v": read["vpre_v"],
        "cbl_wire_ff": capacitance["cbl_wire_ff"],
        "cbl_ff": capacitance["cbl_ff"],
        "split_rate_mv_ns": rate * 1e-6,
        "t_ws_ns": sense_time_ns,
        "split_at_sae_mv": split * 1e3,
        "offset_mean_mv": offset["offset_mean_mv"],
        "offset_sigma_mv": offset["offset_sigma_mv"],
        "noise_uv_estimate": noise["noise_uv_estimate"],
        "sigma_total_mv": sigma * 1e3,
        "pfail_log10": log10_pfail,
        "t_ws_at_goal_ps": goal_time * 1e12,
    }
    sources = {
        "read_ua": f"{column} column with schematic bias block, transient at each supply (run read)",
        "vpre_v": "schematic bias block loaded by the read (run read)",
        "cbl_wire_ff": f"sum of the capacitors on BL in the {column} column's netlist",
        "cbl_ff": f"{column} column, charge drawn by a 100 mV ramp with every wordline low (run cbl)",
        "split_rate_mv_ns": "model, read_ua / cbl_ff",
        "t_ws_ns": "schematic control and decoder, WL0 50 % to SAE 50 % on the second read from a zero start (run sense_time)",
        "split_at_sae_mv": "model, split_rate_mv_ns * t_ws_ns",
        "offset_mean_mv": f"{column} column, mismatch runs with seeds "
                          f"{offset['offset_seeds'][0]} to {offset['offset_seeds'][-1]} (runs offset/seed*)",
        "offset_sigma_mv": f"{column} column, same mismatch runs",
        "noise_uv_estimate": f"estimate: .noise of the {column} column's amplifier at balance, output "
                             f"noise over 1 kHz to 100 GHz over the low-frequency gain (run noise)",
        "sigma_total_mv": "model, offset sigma and noise estimate added in power",
        "pfail_log10": "model",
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
            "held": "read current, bitline capacitance, offset and noise at this corner",
        },
        "pfail_vs_supply": {
            "vdd": read["supply_v"],
            "read_ua": read["read_ua_vs_supply"],
            "vpre_v": read["vpre_vs_supply"],
            "pfail_log10": supply_curve.tolist(),
            "held": "bitline capacitance, offset, noise and t_ws at this corner's supply",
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
    except (blocks.SimulationError, ValueError, OSError) as error:
        print(f"model: failed: {error}", file=sys.stderr)
        sys.exit(1)
