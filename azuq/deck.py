# =============================================================================
# deck.py: netlist text for whole-generator testbenches
# =============================================================================
"""Pieces of ngspice decks shared by the generator's testbenches.

Port order of the top level follows blocks/azuq.sp. Logic levels reach the
analog ports through dac_bridge with 20 ps edges, as the product's bridge.
"""

import re

CODE_BITS = [f"d{bit}" for bit in range(7)]
RANGE_BITS = ["r0", "r1"]
TRIM_NAMES = ["ti", "tq", "tib", "tqb"]
TRIM_BITS = [f"{name}{bit}" for name in TRIM_NAMES for bit in range(4)]
ENABLE_BITS = [f"en{bit}" for bit in range(4)]
SELECT_BITS = ["s0", "s1", "s2"]

TOP_PORTS = (["clkin", "out_i", "out_q", "out_ib", "out_qb", "upd_clk", "cmp"]
             + CODE_BITS + RANGE_BITS + TRIM_BITS + ENABLE_BITS
             + ["park"] + SELECT_BITS + ["swap", "vdd", "0"])

# Cosim outputs by port, each port's MSB first. The d_cosim shim tests a port
# bit with a 32-bit shift, so the controller's 40 outputs are split into an
# 8-bit and a 32-bit port. vlnggen orders the ports by storage size, so the
# order is read back from the model's outputs.h (cosim_order).
COSIM_OUTPUTS = ([f"d{bit}" for bit in reversed(range(7))]
                 + ["r1", "r0"]
                 + [f"{name}{bit}" for name in TRIM_NAMES for bit in reversed(range(4))]
                 + [f"en{bit}" for bit in reversed(range(4))]
                 + ["park", "s2", "s1", "s0", "swap",
                    "locked", "loss", "cal_done", "cal_fail", "fast_gear", "spare"])
COSIM_PORTS = {"dout_high": COSIM_OUTPUTS[:8], "dout_low": COSIM_OUTPUTS[8:]}
COSIM_INPUTS = ["ref_clk", "rst_n", "upd_clk", "cmp"]


def signed_to_code(value):
    """Adjuster value s (-63..63) to the 7-bit sign-magnitude code.

    Bit 6 set loads the ckn side, which lengthens the I-to-Q spacing (s > 0).
    """
    if not -63 <= value <= 63:
        raise ValueError(f"adjuster value {value} outside -63..63")
    return (64 if value > 0 else 0) | abs(value)


def top_instance(name="xazuq"):
    lines = [f"{name} " + " ".join(TOP_PORTS[:7])]
    rest = TOP_PORTS[7:]
    for start in range(0, len(rest), 12):
        lines.append("+ " + " ".join(rest[start:start + 12]))
    return "\n".join(lines + ["+ azuq"])


def static_bits(names, value, vdd="{vdd}"):
    """Constant logic levels, one source a bit, bit 0 first in names."""
    return "\n".join(f"v{name} {name} 0 {vdd if (value >> index) & 1 else 0}"
                     for index, name in enumerate(names))


def clock_source(node, freq_hz, duty, edge_s=15e-12, impedance=50.0, delay_s=0.0):
    """Pulse source behind a real source impedance, 10-90 edges near edge_s."""
    period = 1.0 / freq_hz
    ramp = edge_s / 0.8
    high = duty * period - ramp
    return (f"v{node}_src {node}_src 0 pulse(0 {{vdd}} {delay_s:.6g} {ramp:.6g} {ramp:.6g} "
            f"{high:.6g} {period:.6g})\n"
            f"r{node}_src {node}_src {node} {impedance:g}")


def output_loads(farads=10e-15):
    return "\n".join(f"cload_{pin} {pin} 0 {farads:g}"
                     for pin in ("out_i", "out_q", "out_ib", "out_qb"))


def cosim_order(outputs_h, inputs_h):
    """Output nodes in the model's port order, from vlnggen's headers.

    Fails unless the ports are exactly din[3:0] in and control and trims out,
    at the widths that the netlist expects.
    """
    port = re.compile(r"VL_DATA\(\s*\d*\s*,\s*(\w+)\s*,\s*(\d+)\s*,\s*(\d+)\s*\)")
    inputs = port.findall(inputs_h)
    if inputs != [("din", str(len(COSIM_INPUTS) - 1), "0")]:
        raise ValueError(f"controller model inputs {inputs}, expected din[3:0]")
    outputs = port.findall(outputs_h)
    widths = {name: (str(len(nodes) - 1), "0") for name, nodes in COSIM_PORTS.items()}
    if sorted(name for name, _, _ in outputs) != sorted(widths) or any(
            (msb, lsb) != widths[name] for name, msb, lsb in outputs):
        raise ValueError(f"controller model outputs {outputs}, expected {widths}")
    return [node for name, _, _ in outputs for node in COSIM_PORTS[name]]


def cosim_bridge(library, outputs, delay_s=1e-12):
    """The controller through d_cosim, with bridges both ways."""
    analog = " ".join(COSIM_INPUTS)
    digital_in = " ".join(f"dig_{name}" for name in COSIM_INPUTS)
    digital_out = " ".join(f"dig_{name}" for name in outputs)
    analog_out = " ".join(outputs)
    return "\n".join([
        f"actrl_in [{analog}] [{digital_in}] ctrl_adc",
        f"actrl [{digital_in}] [{digital_out}] ctrl_model",
        f"actrl_out [{digital_out}] [{analog_out}] ctrl_dac",
        ".model ctrl_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p",
        f'.model ctrl_model d_cosim simulation="{library}" delay={delay_s:g}',
        ".model ctrl_dac dac_bridge out_low=0 out_high={vdd} t_rise=20p t_fall=20p",
    ])
