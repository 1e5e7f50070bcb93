"""Where the ring prediction departs from the closed loop: the change split by stage, the swing of the nets,
and the calculator against direct runs at the ring's own slews and loads."""
import argparse
import copy
import re

from clockwear import kitlib
from clockwear.config import Config
from clockwear.measure import Thresholds, ramp_time
from clockwear.pool import Pool
from clockwear.ring import loop
from clockwear.ring.model import RING_OUT, output_net
from clockwear.ring.step import RingBench
from clockwear.ring.stress import stated_shifts

SWING = re.compile(r"^(\w+)\s*=\s*(\S+)")


def split_shifts(shifts, zero, stages):
    """The stated shifts on the given stages only, every other device at 0 V."""
    parts = copy.deepcopy(zero)
    for stage in stages:
        parts[f"stage{stage}"] = dict(shifts[f"stage{stage}"])
    return parts


def split(config, bench, pool):
    """Period change of a stated profile with its shifts on stage 1 alone, on the other stages alone and on all."""
    zero = bench.zero()
    shifts = stated_shifts(bench.profile, bench.devices)
    stages = bench.ring.stages
    cases = [("fresh", zero), ("stage1", split_shifts(shifts, zero, [1])),
             ("others", split_shifts(shifts, zero, range(2, stages + 1))),
             ("all", split_shifts(shifts, zero, range(1, stages + 1)))]
    predictions = {label: bench.predict(value, label) for label, value in cases}
    runs = [loop.Run(label, value, predictions[label].period_ns) for label, value in cases]
    closed = loop.closed_loop(config, pool, bench.ring, runs, predictions["fresh"].period_ns, config.ring)
    rows = ["part,predicted_ps,closed_loop_ps,predicted_change_ps,closed_loop_change_ps,ratio"]
    for label, _ in cases:
        predicted = (predictions[label].period_ns - predictions["fresh"].period_ns) * 1e3
        measured = (closed[label]["period_ns"] - closed["fresh"]["period_ns"]) * 1e3
        rows.append(f"{label},{predictions[label].period_ns * 1e3:.2f},{closed[label]['period_ns'] * 1e3:.2f},"
                    f"{predicted:+.2f},{measured:+.2f},{predicted / measured if measured else float('nan'):.3f}")
    return rows


def swing(config, bench, pool):
    """Lowest and highest voltage of ring_out and of stage 1's output over five periods of the fresh ring."""
    prediction = bench.predict(bench.zero(), "fresh")
    period = prediction.period_ns
    run = loop.Run("fresh", bench.zero(), period)
    deck, expected = loop.ring_deck(config, bench.ring, [run], period, config.ring)
    nets = {"out": RING_OUT, "first": output_net(1, bench.ring.stages)}
    lines = [f"meas tran {name}_{which} {which} v({net}) from={8 * period:.6g}n to={13 * period:.6g}n"
             for name, net in nets.items() for which in ("min", "max")]
    values = " ".join(f"{name}_{which}=$&{name}_{which}" for name in nets for which in ("min", "max"))
    # the measures go in before the deck's own clean-up, which would destroy the waveforms they read
    deck.text = deck.text.replace("destroy all", "\n".join(lines) + f'\necho "point swing {values}"\ndestroy all', 1)
    [results] = pool.run([(deck, expected + ["swing"])])
    found = results["swing"]
    thresholds = Thresholds.from_header(kitlib.header(config.kit_path("liberty", corner=bench.corner.kit_corner)))
    rows = ["net,lowest_v,highest_v,predicted_rise_slew_ns,predicted_full_swing_ns,half_period_ns"]
    for name, arc in (("out", prediction.stages[-1]), ("first", prediction.stages[0])):
        slew = arc.slew_ns["rise"]
        rows.append(f"{nets[name]},{found[name + '_min']:.3f},{found[name + '_max']:.3f},{slew:.4f},"
                    f"{ramp_time(slew, thresholds, 'rise'):.4f},{period / 2:.4f}")
    return rows


def arcs(config, bench, pool):
    """The calculator against direct runs of the same ramps, at every slew and load of stage 1, the last stage
    and the buffer, fresh and at each age of the profile."""
    from clockwear.unseen import run_unseen

    points = []
    for run in bench.runs():
        prediction = run.prediction
        for arc in (prediction.stages[0], prediction.stages[-1], prediction.buffer):
            side = {} if arc.instance == "buffer" else {bench.ring.enable_pin: bench.ring.run_level}
            for edge in ("rise", "fall"):
                points.append({"name": f"{run.label} {arc.instance} {edge}", "cell": arc.cell, "pin": arc.input_pin,
                               "side": side, "input_edge": "fall" if edge == "rise" else "rise",
                               "slew_ns": arc.input_slew_ns[edge], "load_pf": arc.load_pf[edge],
                               "shifts_v": arc.shifts_v})
    rows = ["point,quantity,slew_ns,load_pf,calculated_ps,simulated_ps,error_pct"]
    for row in run_unseen(config, pool, bench.corner, config.cells, points):
        rows.append(f"{row['name']},{row['quantity']},{row['slew_ns']:.4f},{row['load_pf']:.6f},"
                    f"{row['calculated_ps']:.2f},{row['simulated_ps']:.2f},{row['error_pct']:+.2f}")
    return rows


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("study", choices=["split", "swing", "arcs"])
    parser.add_argument("profile")
    parser.add_argument("--workers", type=int, default=0)
    arguments = parser.parse_args()
    config = Config()
    bench = RingBench(config, arguments.profile)
    folder = config.build / "study" / "ring"
    pool = Pool(folder / "run", cache=None, workers=arguments.workers, progress=False)
    rows = {"split": split, "swing": swing, "arcs": arcs}[arguments.study](config, bench, pool)
    path = folder / f"{arguments.study}_{bench.profile.name}.csv"
    path.write_text("\n".join(rows) + "\n")
    print("\n".join(rows))
    print(f"{pool.stats['cpu_s']:.0f} s ngspice CPU; written to {path}")


if __name__ == "__main__":
    main()
