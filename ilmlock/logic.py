# ==============================================================================
# logic.py: d_cosim bit map and build of the loop logic
# ==============================================================================

import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# ------------------------------------------------------------------------------
# Sources
# ------------------------------------------------------------------------------
TOP = "ilmlock_cosim"

SOURCES = ("ilmlock_cosim.sv", "ilmlock_logic.sv", "sequencer.sv",
           "loop_filter.sv", "sigma_delta.sv", "fine_map.sv")

LIBRARY = ROOT / "build/logic/ilmlock_cosim.so"

# ------------------------------------------------------------------------------
# Bit map of the wrapper's two vectors
# ------------------------------------------------------------------------------
# Each field is (msb, lsb) in the vector. d_cosim takes a vector's nodes MSB
# first, so the node list of a field is written from its msb down.
INPUT_WIDTH = 19

INPUT_FIELDS = {
    "ref_n":         (0, 0),
    "early_n":       (1, 1),
    "reset_n":       (2, 2),
    "preset_coarse": (7, 3),
    "preset_fine":   (14, 8),
    "preset_gain":   (18, 15),
}

OUTPUT_WIDTH = 26

OUTPUT_FIELDS = {
    "coarse":      (4, 0),
    "fine_unary":  (11, 5),
    "fine_binary": (15, 12),
    "fine_gain":   (19, 16),
    "arm":         (20, 20),
    "sleep":       (21, 21),
    "gear":        (25, 22),
}

TRACKING_GEAR = 8

# ------------------------------------------------------------------------------
# Bridge timing
# ------------------------------------------------------------------------------
# The logic's clock-to-output stands for a kit flip-flop, its clock tree and
# the fine path (1 ns). Bridges at the inputs add 1 ps, so the decision and
# the clock keep their order. Outputs leave with 100 ps edges into the kit
# buffers that follow.
COSIM_DELAY = 1e-9
INPUT_DELAY = 1e-12
OUTPUT_EDGE = 100e-12


class LogicError(RuntimeError):
    pass


def _check_fields(fields, width):
    bits = sorted(bit for msb, lsb in fields.values() for bit in range(lsb, msb + 1))
    if bits != list(range(width)):
        raise LogicError(f"the fields do not cover bits 0 to {width - 1} once each")


_check_fields(INPUT_FIELDS, INPUT_WIDTH)
_check_fields(OUTPUT_FIELDS, OUTPUT_WIDTH)


# ------------------------------------------------------------------------------
# Build
# ------------------------------------------------------------------------------
def build(folder=None):
    """Compile the wrapper with Verilator through ngspice vlnggen.

    vlnggen names its library after a .v source and finds none among .sv
    files, so it writes .so, which is renamed here."""
    folder = Path(folder or ROOT / "build/logic")
    work = folder / "vlnggen"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    sources = [str(ROOT / "rtl" / name) for name in SOURCES]
    done = subprocess.run(["ngspice", "vlnggen", "--", "--top-module", TOP, *sources],
                          cwd=work, capture_output=True, text=True, timeout=600)
    (work / "vlnggen.log").write_text(done.stdout + done.stderr)
    built = work / ".so"
    if done.returncode != 0 or not built.exists():
        raise LogicError(f"vlnggen failed, see {work / 'vlnggen.log'}")

    library = folder / f"{TOP}.so"
    built.replace(library)
    return library


# ------------------------------------------------------------------------------
# Deck lines
# ------------------------------------------------------------------------------
def _field_nodes(fields, nodes, width):
    """Analog nodes of a vector, MSB first, from one node list per field."""
    vector = [None] * width
    for name, (msb, lsb) in fields.items():
        if name not in nodes:
            raise LogicError(f"no nodes given for {name}")
        given = nodes[name]
        given = [given] if isinstance(given, str) else list(given)
        if len(given) != msb - lsb + 1:
            raise LogicError(f"{name} needs {msb - lsb + 1} nodes, not {len(given)}")
        for offset, node in enumerate(given):
            vector[msb - offset] = node
    extra = set(nodes) - set(fields)
    if extra:
        raise LogicError(f"unknown fields {sorted(extra)}")
    return vector[::-1]


def cosim_lines(inputs, outputs, library=LIBRARY, name="logic", supply=1.8):
    """The d_cosim instance and its bridges for a deck.

    inputs and outputs map each field to its analog nodes, MSB first (a lone
    node for a one-bit field). The bridges switch at half of supply, which is
    the deck's nominal vdd."""
    input_nodes = _field_nodes(INPUT_FIELDS, inputs, INPUT_WIDTH)
    output_nodes = _field_nodes(OUTPUT_FIELDS, outputs, OUTPUT_WIDTH)
    digital_in = [f"{name}_in{i}" for i in range(INPUT_WIDTH - 1, -1, -1)]
    digital_out = [f"{name}_out{i}" for i in range(OUTPUT_WIDTH - 1, -1, -1)]
    half = supply / 2

    return "\n".join([
        f"* {TOP} through d_cosim",
        f"a{name}_adc [{' '.join(input_nodes)}] [{' '.join(digital_in)}] {name}_adc",
        f"a{name} [{' '.join(digital_in)}] [{' '.join(digital_out)}] {name}_cosim",
        f"a{name}_dac [{' '.join(digital_out)}] [{' '.join(output_nodes)}] {name}_dac",
        f".model {name}_adc adc_bridge in_low={half} in_high={half} "
        f"rise_delay={INPUT_DELAY:g} fall_delay={INPUT_DELAY:g}",
        f'.model {name}_cosim d_cosim simulation="{library}" delay={COSIM_DELAY:g}',
        f".model {name}_dac dac_bridge out_low=0 out_high={supply} out_undef={half} "
        f"t_rise={OUTPUT_EDGE:g} t_fall={OUTPUT_EDGE:g}",
        "",
    ])


def unpack(word, fields=OUTPUT_FIELDS):
    """Field values of an integer vector word."""
    return {name: (word >> lsb) & ((1 << (msb - lsb + 1)) - 1) for name, (msb, lsb) in fields.items()}
