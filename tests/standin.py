# Values of tests/cases/standin.spice, for the hand figures of the decks run on it
VDD = 2.0
IREF = 100e-6
G1 = 0.1
G3 = 7.5
R_IN = 100.0
R_OUT = 200.0
R_PORT = 50.0
R_COLL = 100.0
R_Q2 = 100.0
R_EMIT = 10.0
R_REF = 3e3
R_DIVIDER = 20e3
BF = 100
IC1 = 40 * IREF
IE1 = IC1 * (1 + 1 / BF)


def input_voltage(source):
    """Voltage at rfin for an open-circuit source voltage behind the 50 ohm port."""
    return source * R_IN / (R_IN + R_PORT)


def output_voltage(current):
    """Voltage at rfout for the stand-in's output current, into its 200 ohm and the 50 ohm load."""
    return current * R_OUT * R_PORT / (R_OUT + R_PORT)


def signal_current(x):
    return G1 * x - G3 * x**3
