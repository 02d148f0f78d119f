#!/usr/bin/python3
"""Writes tests/cases/model_tt.params from the typical figures typed below."""

import sys

VMID = 0.825
VCTRL = [0.45, 0.60, 0.75, 0.90, 1.05, 1.20]
# Oscillator offset from vmid at those points, MHz, for a band at 2.5 GHz:
# about 150 MHz/V at vmid, less towards the window ends
OFFSET_MHZ = [-50.0, -32.0, -11.2, 11.2, 32.0, 50.0]
BAND0_AT_VMID_HZ = 2.406e9
BAND_RATIO = 1.01

PUMP_V = [0.0, 0.15, 0.30, 0.45, 0.825, 1.20, 1.35, 1.50, 1.65, 1.80]
UP_UA = [50.0, 50.0, 50.0, 50.0, 50.0, 50.0, 49.5, 45.0, 25.0, 0.0]
DOWN_UA = [0.0, 25.0, 45.0, 49.5, 50.0, 50.0, 50.0, 50.0, 50.0, 50.0]

# Net charge against lead: 100 uA of gain and the 28 ps static phase error
ERROR_T = [-1.0e-9, -0.5e-9, 0.0, 0.5e-9, 1.0e-9]
GAIN_A = 100e-6
OFFSET_C = -2.8e-15


def lines():
    yield "# Typed test input, not a measurement: typical figures of the block benches, written by tests/cases/model_tt_params.py"
    yield "f_ref_hz 100e6"
    yield "vdd_v 1.8"
    yield "vmid_v %g" % VMID
    yield ""
    yield "vco_points %d" % len(VCTRL)
    for k, volts in enumerate(VCTRL):
        yield "vco_v_p%d %g" % (k, volts)
    for band in range(16):
        centre = BAND0_AT_VMID_HZ * BAND_RATIO ** band
        for k, offset in enumerate(OFFSET_MHZ):
            yield "vco_f_b%02d_p%d %.6e" % (band, k, centre + offset * 1e6 * centre / 2.5e9)
    yield ""
    yield "pump_points %d" % len(PUMP_V)
    for m, volts in enumerate(PUMP_V):
        yield "pump_v_p%d %g" % (m, volts)
        for name in ("up1", "up2"):
            yield "pump_%s_p%d %.4e" % (name, m, UP_UA[m] * 1e-6)
        for name in ("dn1", "dn2"):
            yield "pump_%s_p%d %.4e" % (name, m, DOWN_UA[m] * 1e-6)
    yield "pump_err_points %d" % len(ERROR_T)
    for e, lead in enumerate(ERROR_T):
        yield "pump_err_t_p%d %g" % (e, lead)
        yield "pump_err_q_p%d %.4e" % (e, GAIN_A * lead + OFFSET_C)
        yield "pump_err_conv_q_p%d %.4e" % (e, GAIN_A * lead + OFFSET_C)
    yield ""
    yield "pfd_t_d_s 300e-12"
    yield "pfd_t_ped_s 1.3e-9"
    yield "pfd_t_d_conv_s 300e-12"
    yield ""
    yield "filter_r1_ohm 4840"
    yield "filter_c1_f 375e-12"
    yield "filter_c2_f 14.6e-12"
    yield "filter_r3_ohm 22000"
    yield "filter_c3_f 0.1e-12"
    yield "vctrl_load_f 1.4e-12"
    yield ""
    for modulus in range(23, 30):
        yield "div_delay_m%d_s 600e-12" % modulus


if __name__ == "__main__":
    path = sys.argv[1] if len(sys.argv) > 1 else "tests/cases/model_tt.params"
    with open(path, "w") as handle:
        handle.write("\n".join(lines()) + "\n")
