"""Types out two transfers over every code, in the full form's data format, at VREF = 1.8 V:
superposed.data, a sum of bit and leg weights with errors of both signs, and interaction.data,
the same with bit 0 weighing 0.3 LSB more wherever bit 5 is set. Run it from this folder to
write them again."""

from pathlib import Path

VREF = 1.8
LSB = VREF / 1024
OFFSET = 0.37e-3
BIT_ERRORS = [0.05, -0.08, 0.12, -0.15, 0.2, -0.25, 0.3]
LEG_ERRORS = [0.2, -0.35, 0.3, -0.1, 0.25, -0.3, 0.15]
INTERACTION = 0.3


def superposed(code):
    value = sum((2 ** bit + error) * ((code >> bit) & 1) for bit, error in enumerate(BIT_ERRORS))
    value += sum(128 + error for leg, error in enumerate(LEG_ERRORS) if code >> 7 > leg)
    return OFFSET + LSB * value


def interaction(code):
    return superposed(code) + LSB * INTERACTION * (code & 1) * ((code >> 5) & 1)


def current(code):
    """VREF source current, peaking where the bits alternate."""
    return -(100e-6 + 12e-6 * bin(code ^ (code >> 1)).count("1") / 10)


def write(name, output):
    rows = [" v-sweep v(out) v(vref) i(vvref)"]
    rows += [f" {code} {output(code):.12e} {VREF} {current(code):.12e}" for code in range(1024)]
    Path(name).write_text("\n".join(rows) + "\n")


write("superposed.data", superposed)
write("interaction.data", interaction)
