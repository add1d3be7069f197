import pathlib
import re

from benches import sources
from model import channel

ROOT = pathlib.Path(__file__).resolve().parents[1]
DATA_LANE = ROOT / "blocks" / "rx_data_lane.sp"
UI = 1 / 1.65e9

# CLOCK LANE SOURCE
CLOCK_START = 20e-9
SOURCE_AMPLITUDE = 20e-3

# CTLE TONES
F_HI = 825e6
F_LO = 825e6 / 32
TONE_CURRENT = 0.2e-3  # 10 mV differential across the 25 ohm of each pin
SLICER_LOAD = 60e-15

# The clock lane takes the cable's fitted form. The ladder stays for the comparison that
# checks the fit (make clock-cable).
CABLE_FORMS = {"fit": channel.fitted_subckt, "ladder": channel.spice_subckt}

# Threshold nets of each slicer's DAC, by their suffix
THRESHOLDS = {"ep": "ea", "en": "eb", "op": "oa", "on": "ob"}


def _statements(text):
    """Netlist statements with continuation lines joined and end-of-line comments dropped."""
    statements = []
    for line in text.splitlines():
        line = line.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not statements:
                raise ValueError("a continuation line opens the file")
            statements[-1] += " " + line[1:].strip()
        else:
            statements.append(line.strip())
    return statements


def instances(names, hierarchy=DATA_LANE):
    """The instance lines of a hierarchy file by name, in the order asked, so a bench wires its
    blocks exactly as the lane does. A name that the file lacks fails."""
    found = {}
    for statement in _statements(pathlib.Path(hierarchy).read_text()):
        name = statement.split()[0].lower()
        if name.startswith("x"):
            found[name] = statement
    missing = [name for name in names if name.lower() not in found]
    if missing:
        raise ValueError(f"{pathlib.Path(hierarchy).name} has no instance {', '.join(missing)}")
    return "\n".join(found[name.lower()] for name in names) + "\n"


def replace_nets(line, nets):
    """An instance line with some of its nets renamed. The subcircuit name and any parameters
    after it stay as they are, and a net that the line lacks fails."""
    fields = line.split()
    count = len(fields)
    while count > 1 and "=" in fields[count - 1]:
        count -= 1
    name, pins, cell, values = fields[0], fields[1:count - 1], fields[count - 1], fields[count:]
    unknown = [net for net in nets if net not in pins]
    if unknown:
        raise ValueError(f"{name} has no net {', '.join(unknown)}")
    return " ".join([name, *(nets.get(pin, pin) for pin in pins), cell, *values])


# DATA LANE FRONT END
def tone_source():
    """Balanced data-lane source with two small differential tones and no cable."""
    lines = [
        "rtone_p bench rxp 50",
        "rtone_n bench rxn 50",
        "itone_p rxp 0 dc 10m",
        "itone_n rxn 0 dc 10m",
    ]
    for name, freq in (("hi", F_HI), ("lo", F_LO)):
        lines.append(f"itone_{name}_p rxp 0 sin(0 {TONE_CURRENT:g} {freq:.6e})")
        lines.append(f"itone_{name}_n rxn 0 sin(0 {-TONE_CURRENT:g} {freq:.6e})")
    return "\n".join(lines) + "\n"


def front_end():
    """Termination, both CTLE stages and the dcoc loop, wired as in the data lane with stage 1 live."""
    term, stage1, stage2, loop = instances(["xterm", "xctle1", "xctle2", "xdcoc"]).splitlines()
    return "\n".join([term, replace_nets(stage1, {"cal": "vss"}), stage2, loop])


def loaded_front_end():
    """front_end with the bias, stage 1's wire load and the slicers' gate load on the CTLE output,
    which is all that the slicers show while they hold still."""
    return "\n".join([
        front_end(),
        "xbias ibias_ctle1 ibias_ctle2 vss vss vss vss vss ibias_dcoc vdd vss bias",
        "cw_stage1_p stage1_p vss 10f",
        "cw_stage1_n stage1_n vss 10f",
        f"cl_ctle_p ctle_p vss {SLICER_LOAD:g}",
        f"cl_ctle_n ctle_n vss {SLICER_LOAD:g}",
    ])


def ctle_lines():
    """Both CTLE stages and the dcoc loop on the tone source, with the slicer load."""
    return "\n".join([
        "* DATA LANE TONES",
        tone_source(),
        sources.pad("pad_rxp", "rxp"),
        sources.pad("pad_rxn", "rxn"),
        front_end(),
        "cw_stage1_p stage1_p vss 10f",
        "cw_stage1_n stage1_n vss 10f",
        f"cl_ctle_p ctle_p vss {SLICER_LOAD:g}",
        f"cl_ctle_n ctle_n vss {SLICER_LOAD:g}",
    ]) + "\n"


def wire_estimates(netlist=DATA_LANE, nets=None):
    """The wire capacitors of a hierarchy file on the given nets; by default the data lane's own,
    those on nets that the slicer decks have."""
    if nets is None:
        nets = {"stage1_p", "stage1_n", "ctle_p", "ctle_n", "ck0", "ck0b", "ck180", "ck180b", "dout_even", "dout_odd",
                "dac_vcm", *(f"th{side}_{node}" for node in THRESHOLDS.values() for side in "pn")}
    lines = [line.split("$")[0].strip() for line in pathlib.Path(netlist).read_text().splitlines()
             if line.lower().startswith("cw_")]
    kept = [line for line in lines if line.split()[1] in nets]
    if not kept:
        raise ValueError(f"no wire estimates found in {netlist}")
    return "\n".join(kept) + "\n"


# CLOCK LANE
def arrival(cable_db):
    return CLOCK_START + channel.delay_s(cable_db)


def clock_lane(env, cable_db, amplitude, stop, preset, ctle_bias="vss vss", cable_form="fit", dcoc_bias="vss"):
    """Cable, clock source, clock lane and bias, in the same order in every deck of a run.

    A mismatch sample draws its devices in the order of the netlist, so the settling and
    peaking decks keep the clock lane and bias first to give them the same draws.
    """
    return "\n".join([
        f".include {env['SIGNOFF_HEADER']}",
        f".include {env['SIGNOFF_NETLIST']}",
        f".include {ROOT / 'blocks' / 'clk_lane.sp'}",
        CABLE_FORMS[cable_form](cable_db, name="cable_clock"),
        sources.supplies(),
        "* CLOCK LANE",
        sources.clock_source("clock", "tx_cp", "tx_cn", UI, CLOCK_START, stop, "bench", amplitude=amplitude),
        "xcable tx_cp tx_cn ckp ckn cable_clock",
        sources.pad("pad_ckp", "ckp"),
        sources.pad("pad_ckn", "ckn"),
        preset,
        "xclock ckp ckn preset vctrl ck_present ibias_bh ibias_ref ibias_amp ibias_ckd vdd_det vdd_ckterm vss clk_lane",
        "cw_vctrl vctrl vss 150f",
        "* BIAS",
        f"xbias {ctle_bias} ibias_bh ibias_ref ibias_amp ibias_ckd vss {dcoc_bias} vdd vss bias",
    ])
