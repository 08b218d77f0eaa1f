import math

import pytest

from benchdeck import run

K = 1.380649e-23
TEMP = 85
KT = K * (TEMP + 273.15)

# stand-in values
GAIN = 10.0
OTA_R, OTA_C = 1e3, 100e-12
CQ = 800e-15
CH = 1.2e-12
A1, A2 = 6.0, 3.5
GM_RATIO = 0.9
PRE_R, PRE_C = 1e3, 1e-12
PRE1_LEVEL = 0.25

BIAS = """
.subckt bias VDD VSS IBIAS VBP VBPC VBN VBNC VBPRE
rib IBIAS VSS 1k noisy=0
rbp VBP VSS 1meg noisy=0
rbpc VBPC VSS 1meg noisy=0
rbn VBN VSS 1meg noisy=0
rbnc VBNC VSS 1meg noisy=0
rbpre VBPRE VSS 1meg noisy=0
.ends bias
"""

# CTIA: noiseless gain of -10 from the jot, then a noisy R into C at OUT
CTIA = f"""
.subckt ctia VDD VSS JOT VREF VINJH VINJL CLR RST RSTB INJ INJB ISTEP ISTEPB OUT VBP VBPC VBN VBNC
bcore core VSS v = 0.33 + {GAIN} * (0.7 - v(JOT))
rout core OUT {OTA_R}
cout OUT VSS {OTA_C}
cx x VSS 1f
.ends ctia
"""

# bank B read through noiseless 1 mS switches
BANK = f"""
.subckt cds_bank VDD VSS IN SHRA SHSA SHRB SHSB RDA RDB OUTP OUTN
chold_ra hold_ra VSS {CH}
chold_sa hold_sa VSS {CH}
chold_rb hold_rb VSS {CH}
chold_sb hold_sb VSS {CH}
bread_sb hold_sb OUTP i = (v(RDB) > 0.5 ? 1m : 1p) * v(hold_sb, OUTP)
bread_rb hold_rb OUTN i = (v(RDB) > 0.5 ? 1m : 1p) * v(hold_rb, OUTN)
.ends cds_bank
"""


def qcore(pre1_level=PRE1_LEVEL, pre2_name="pre2p", gm_ratio=GM_RATIO):
    """Capacitive inputs, noiseless gains A1 and A2 with the aux pair subtracting, then a noisy R into C."""
    return f"""
.subckt qcore VDD VSS INP INN THP THN CLK OUTP OUTN VBPRE
cinp INP VSS {CQ}
cinn INN VSS {CQ}
bpre1p pre1p VSS v = {pre1_level} + {A1 / 2} * (v(INP) - v(INN))
bpre1n pre1n VSS v = {pre1_level} - {A1 / 2} * (v(INP) - v(INN))
bpre2p pre2_src_p VSS v = 0.3 + {A2 / 2} * (v(pre1p) - v(pre1n) - {gm_ratio} * v(THP, THN))
bpre2n pre2_src_n VSS v = 0.3 - {A2 / 2} * (v(pre1p) - v(pre1n) - {gm_ratio} * v(THP, THN))
rpre2p pre2_src_p {pre2_name} {PRE_R}
cpre2p {pre2_name} VSS {PRE_C}
rpre2n pre2_src_n pre2n {PRE_R}
cpre2n pre2n VSS {PRE_C}
routp OUTP VSS 1meg noisy=0
routn OUTN VSS 1meg noisy=0
.ends qcore
"""


def lorentz_share(tau, low, high):
    """Share of a one-pole noise variance between two frequencies."""
    corner = 1 / (2 * math.pi * tau)
    return 2 / math.pi * (math.atan(high / corner) - math.atan(low / corner))


def expected():
    omega = 2 * math.pi * 100e3
    gain = GAIN / abs(complex(1, omega * OTA_R * OTA_C))
    cq = CQ + 10e-15  # the bench's wire load; the open clear switches add about 1 fF
    alpha = CH / (CH + cq)
    chain = alpha * gain * A1 * A2
    tau = OTA_R * OTA_C
    ota = math.sqrt(2 * KT / OTA_C * (1 - math.exp(-460e-9 / tau))) / gain
    # the two 1 kohm threshold pin drivers reach the output through the aux pair
    pins = 4 * KT * 2e3 * (A2 * GM_RATIO) ** 2 * lorentz_share(PRE_R * PRE_C, 1e3, 1e9) / (4 * PRE_R * PRE_C)
    pre2 = math.sqrt(2 * KT / PRE_C * lorentz_share(PRE_R * PRE_C, 1e3, 1e9) + pins)
    figures = {
        "signal_gain": gain,
        "a1": A1,
        "a2": A2,
        "gm_ratio": GM_RATIO,
        "cq_ff": 1e15 * cq,
        "ch_ff": 1e15 * CH,
        "alpha": alpha,
        "kelvin": TEMP + 273.15,
        "ota_uv": 1e6 * ota,
        "hold_ktc_uv": 1e6 * math.sqrt(2 * KT / CH) / gain,
        "clear_ktc_uv": 1e6 * math.sqrt(2 * KT / cq) * (1 - alpha) / (alpha * gain),
        "preamp_uv": 1e6 * pre2 / chain,
        "strongarm_uv": 1e6 * math.sqrt(4 * KT / 70e-15) / chain,
    }
    quantizer = math.sqrt(sum(figures[n] ** 2 for n in ("clear_ktc_uv", "preamp_uv", "strongarm_uv")))
    figures["quantizer_uv"] = quantizer
    figures["noise_uv"] = math.sqrt(figures["ota_uv"] ** 2 + figures["hold_ktc_uv"] ** 2 + quantizer**2)
    return figures


def test_known_answers(tmp_path):
    figures, code, output = run("noise.sp", BIAS + CTIA + BANK + qcore(), tmp_path, temp=TEMP)
    assert code == 0, output
    for name, value in expected().items():
        assert figures[name] == pytest.approx(value, rel=0.005), name


def test_dead_preamp_fails(tmp_path):
    figures, code, output = run("noise.sp", BIAS + CTIA + BANK + qcore(pre1_level=0.0), tmp_path, temp=TEMP)
    assert code != 0
    assert "noise_uv" not in figures


def test_missing_preamp_node_fails(tmp_path):
    figures, code, output = run("noise.sp", BIAS + CTIA + BANK + qcore(pre2_name="pre2_out"), tmp_path, temp=TEMP)
    assert code != 0
    assert "noise_uv" not in figures


def test_crossed_threshold_pins_fail(tmp_path):
    figures, code, output = run("noise.sp", BIAS + CTIA + BANK + qcore(gm_ratio=-GM_RATIO), tmp_path, temp=TEMP)
    assert code != 0
    assert "noise_uv" not in figures
