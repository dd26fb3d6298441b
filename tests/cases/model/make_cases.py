"""Writes the ngspice logs and waveform files that tests/test_model.py reads; run it here to renew them."""

import cmath
import math
import os

HERE = os.path.dirname(os.path.abspath(__file__))
F0 = 403.5e6


def chain_log(drop_code=None, garble_code=None, noise=True, test=True):
    lines = ["Circuit: mitvga model over the codes", "Doing analysis at TEMP = 27.000000"]
    for code in range(32):
        if code == drop_code:
            continue
        # 12 dB at code 0 rising 0.375 dB a code, at a phase that turns with the code
        gain = cmath.rect(10 ** ((12 + 0.375 * code) / 20), math.radians(100 - 3 * code))
        line = f"row chain_gain {code} {gain.real:.9e} {gain.imag:.9e}"
        if code == garble_code:
            line = line.replace("e", "x", 2)
        lines.append(line)
    lines += ["row chain_s11 0 -14.5", "row chain_s11 31 -14.25"]
    if test:
        # 2.75 dB under code 16's 18 dB
        ratio = 10 ** ((18 - 2.75) / 20)
        lines.append(f"row chain_test 16 {ratio:.9e} 0")
    if noise:
        # total over source noise is sqrt(3), a noise figure of 10 log10(3)
        lines.append(f"row chain_noise 31 {math.sqrt(3) * 2e-9:.9e} {2e-9:.9e}")
    return "\n".join(lines) + "\n"


def waveform(cycles=30, amplitude=0.25, rows=None, garble=False):
    step = 1 / F0 / 20
    count = int(cycles * 20) if rows is None else rows
    lines = []
    for k in range(count):
        t = k * step
        value = 0.4 + amplitude * math.sin(2 * math.pi * F0 * t + 0.3)
        other = 0.1 * math.sin(2 * math.pi * F0 * t)
        text = f" {t:.9e}  {value:.9e}  {t:.9e}  {other:.9e}"
        if garble and k == count // 2:
            text = text.replace("e", "#", 1)
        lines.append(text)
    return "\n".join(lines) + "\n"


def main():
    files = {
        "chain_good.log": chain_log(),
        "chain_missing_code.log": chain_log(drop_code=7),
        "chain_garbled.log": chain_log(garble_code=12),
        "chain_no_noise.log": chain_log(noise=False),
        "chain_no_test.log": chain_log(test=False),
        "chain_empty.log": "",
        "waveform_good.dat": waveform(),
        "waveform_short.dat": waveform(rows=40),
        "waveform_garbled.dat": waveform(garble=True),
    }
    for name, text in files.items():
        with open(os.path.join(HERE, name), "w") as handle:
            handle.write(text)


if __name__ == "__main__":
    main()
