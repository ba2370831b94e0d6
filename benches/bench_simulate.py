"""Benchmark of batch runs against one ngspice process a candidate"""
import argparse
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from astavi import config, design, kit, refine, simulate, spec  # noqa: E402


def candidates(count, base, loaded):
    """count design points drawn around the design point as the refinement draws its first generation"""
    refine_settings, finger_w = loaded["refine"], loaded["sizing"]["finger_w"]
    vectors = refine.first_generation(refine.vector(base), count, refine_settings["spread"], refine_settings["seed"])
    drawn = [refine.candidate(vector, base, finger_w) for vector in vectors]
    undrawable = [reason for reason in map(refine.drawable, drawn) if reason]
    if undrawable:
        raise SystemExit(f"bench-simulate: a drawn candidate can't be drawn: {undrawable[0]}")
    return drawn


def one_by_one(designs, corners, folder, benches, options, jobs):
    """Runs of each design alone at each corner, one ngspice process each"""
    parts = simulate.bench_parts(benches)

    def single(job):
        index, corner = job
        text, values = simulate.cells([designs[index]])
        return simulate.run_corner(text, values, 1, corner, folder / f"{corner['name']}_{index}", parts, options)[0]

    jobs_list = [(index, corner) for corner in corners for index in range(len(designs))]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return list(pool.map(single, jobs_list))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--candidates", type=int, default=48)
    parser.add_argument("--corners", nargs="+", default=["tt", "ss_cold", "ff_hot"])
    parser.add_argument("--jobs", type=int, default=3, help="ngspice processes at once in both modes")
    parser.add_argument("--mode", choices=("both", "batch", "single"), default="both")
    parser.add_argument("--out", default="build/bench_simulate")
    parser.add_argument("--threads", type=int, default=1, help="OpenMP threads of each ngspice process")
    parser.add_argument("--all-corners", action="store_true", help="every corner of the configuration")
    args = parser.parse_args(argv)
    if args.threads < 1:
        parser.error("--threads must be at least 1")

    # Time ngspice on more threads by a changed line of the init file, in this process only
    kit.ONE_THREAD = f"set num_threads={args.threads}"

    configuration = ROOT / "signoff" / "balun_lna.toml"
    known = config.by_name(configuration)
    names = list(known) if args.all_corners else args.corners
    missing = [name for name in names if name not in known]
    if missing:
        parser.error(f"no corner {', '.join(missing)} in {configuration}")
    corners = [known[name] for name in names]
    options = config.read_toml(configuration).get("spice", {}).get("options", "")
    loaded = spec.load(ROOT / "specs" / "balun_lna.toml")
    designs = candidates(args.candidates, design.load(ROOT / "designs" / "balun_lna.toml"), loaded)
    benches, out = ROOT / "benches", Path(args.out)
    simulate.environment()
    print(f"bench-simulate: {len(designs)} candidates at {', '.join(names)}, {args.jobs} processes at once, "
          f"{args.threads} threads each")

    # Time the batch, one process for each corner
    times, failures = {}, 0
    if args.mode in ("both", "batch"):
        started = time.monotonic()
        runs = simulate.simulate(designs, corners, out / "batch", benches, options, jobs=args.jobs)
        times["batch"] = time.monotonic() - started
        failed = sum(not run.complete for run in runs.values())
        failures += failed
        print(f"bench-simulate: batch, {len(corners)} processes: {times['batch']:.1f} s, {failed} runs lack a figure")

    # Time one process for each candidate and corner
    if args.mode in ("both", "single"):
        started = time.monotonic()
        runs = one_by_one(designs, corners, out / "single", benches, options, args.jobs)
        times["single"] = time.monotonic() - started
        failed = sum(not run.complete for run in runs)
        failures += failed
        print(f"bench-simulate: one process a candidate, {len(runs)} processes: {times['single']:.1f} s, "
              f"{failed} runs lack a figure")
    if failures:
        print(f"bench-simulate: {failures} runs lack a figure, so the times compare nothing", file=sys.stderr)
        return 1
    if len(times) == 2:
        print(f"bench-simulate: ratio of wall times, one process a candidate over batch: "
              f"{times['single'] / times['batch']:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
