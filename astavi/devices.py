"""Operating point of the bias devices on the schematic"""
import sys
from pathlib import Path

from . import config as config_module
from . import kit, netlist

BENCH = Path("benches/op.sp")

# Figures that probe devices by their instance names, which only the schematic keeps: signoff renumbers
# the devices of an extracted netlist, so the sign-off op bench can't print these
LINES = (
    ("vdsat_sink_ce_v", "@n.xdut.xcore.xmsce1.nsg13_lv_nmos[vdss]"),
    ("vdsat_sink_cb_v", "@n.xdut.xcore.xmscb1.nsg13_lv_nmos[vdss]"),
    ("vdsat_inverter_v", "@n.xdut.xmin.nsg13_lv_nmos[vdss]"),

    # Compare the current per um of each copy with its diode's, in percent
    ("buffer_copy_excess_pct", "100*(@n.xdut.xmbce1.nsg13_lv_nmos[ids]/@n.xdut.xmbce1.nsg13_lv_nmos[w]"
                               "/(@n.xdut.xmbd.nsg13_lv_nmos[ids]/@n.xdut.xmbd.nsg13_lv_nmos[w]) - 1)"),
    ("feed_copy_excess_pct", "100*(@n.xdut.xmfeed1.nsg13_lv_nmos[ids]/@n.xdut.xmfeed1.nsg13_lv_nmos[w]"
                             "/(@n.xdut.xmref1.nsg13_lv_nmos[ids]/@n.xdut.xmref1.nsg13_lv_nmos[w]) - 1)"),
)
FIGURES = tuple(name for name, _ in LINES)


class DevicesError(Exception):
    pass


def control_lines():
    """The let and print lines of the device figures, for a control block after its op"""
    return [f"let {name} = {expression}" for name, expression in LINES] + [f"print {' '.join(FIGURES)}"]


def deck(corner, options, bench=BENCH):
    """The op bench's circuit at one corner, with a control block that prints the device figures"""
    bench = Path(bench)
    if not bench.is_file():
        raise DevicesError(f"{bench}: no such bench")
    lines = bench.read_text().splitlines()[1:]
    if ".control" not in lines:
        raise DevicesError(f"{bench}: no .control block")
    body = lines[:lines.index(".control")]
    head = [f"* balun_lna bias devices at {corner['name']}"] + kit.corner_lines(corner, options)
    control = [".control", "op"] + control_lines() + [".endc", ".end"]
    return "\n".join(head + [".include cells.spice"] + body + control) + "\n"


def run(config, corner_name, folder, out, bench=BENCH):
    """The device figures at one corner of the configuration, on the netlists in folder, or raise DevicesError"""
    try:
        corners = {corner["name"]: corner for corner in config_module.read(config)}
        (_, _), (_, own) = config_module.tables(config)
    except config_module.ConfigError as error:
        raise DevicesError(str(error)) from None
    if corner_name not in corners:
        raise DevicesError(f"{config} has no corner {corner_name}")
    options = own.get("spice", {}).get("options", "")
    paths = [Path(folder) / name for name in (netlist.PARAMETERS, "balun_lna.spice", "balun_core.spice")]
    missing = [str(path) for path in paths if not path.is_file()]
    if missing:
        raise DevicesError(f"no such netlist: {', '.join(missing)}; astavi netlist writes them")
    cells = "".join(path.read_text() for path in paths)
    where = f"device figures at {corner_name}"
    try:
        result = kit.run_deck(out, cells, deck(corners[corner_name], options, bench), where)
        return kit.printed(result.stdout, FIGURES, f"{where} ({Path(out) / 'run.log'})")
    except kit.KitError as error:
        raise DevicesError(str(error)) from None


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python3 -m astavi.devices CONFIG CORNER", file=sys.stderr)
        return 2
    config, corner = argv
    try:
        figures = run(config, corner, "build/netlist", Path("build/devices") / corner)
    except DevicesError as error:
        print(f"devices: {error}", file=sys.stderr)
        return 1
    print(f"devices {corner}: " + ", ".join(f"{name}={value:g}" for name, value in figures.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
