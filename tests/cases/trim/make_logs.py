"""Writes the tester logs that tests/test_trim.py reads; run it here to renew them."""

import cmath
import math


def reading(code, gain_db, s11=complex(-0.1, 0.05)):
    # S21 chosen so that |S21 / (1 + S11)| is exactly the wanted gain
    s21 = cmath.rect(10 ** (gain_db / 20) * abs(1 + s11), math.radians(-40 - 2 * code))
    return f"reading {code} {s21.real:.9e} {s21.imag:.9e} {s11.real:.9e} {s11.imag:.9e}"


def curve(top_db, bottom_db):
    return [bottom_db + (top_db - bottom_db) * k / 31 for k in range(32)]


def log(test_gains, normal_gains, drop=(), garble=None, twice=None):
    lines = ["Circuit: mitvga production trim on the simulated tester"]
    for code, gain in enumerate(test_gains):
        if code in drop:
            continue
        line = reading(code, gain)
        if code == garble:
            fields = line.split()
            fields[2] = fields[2].replace(".", ",")
            line = " ".join(fields)
        lines.append(line)
        if code == twice:
            lines.append(line)
    lines += [f"normal {code} {gain:.6f}" for code, gain in enumerate(normal_gains)]
    return "\n".join(lines) + "\n"


def main():
    # test path 3 dB under normal mode, normal gain from 12.5 to 24.5 dB
    normal = curve(24.5, 12.5)
    test = [g - 3.0 for g in normal]
    cases = {
        "good.log": log(test, normal),
        "missing_code.log": log(test, normal, drop=(7,)),
        "garbled.log": log(test, normal, garble=12),
        "code_twice.log": log(test, normal, twice=3),
        "top_19db.log": log(curve(19.0, 8.0), curve(19.0, 8.0)),
        "empty.log": "",
    }

    # One part read twice: on the tester (27 C, 1.8 V), where 20 dB falls exactly on code
    # 20 with a 3.0 dB test-path offset, and at a cold, low-supply corner, where every
    # normal-mode gain is 0.7 dB lower and the test path 0.9 dB lower.
    tester_normal = [12.0 + 0.4 * k for k in range(32)]
    own_normal = [g - 0.7 for g in tester_normal]
    cases["tester_27c.log"] = log([g - 3.0 for g in tester_normal], tester_normal)
    cases["own_cold.log"] = log([g - 3.2 for g in own_normal], own_normal)
    cases["own_garbled.log"] = log([g - 3.2 for g in own_normal], own_normal, garble=20)
    for name, text in cases.items():
        with open(name, "w") as handle:
            handle.write(text)


if __name__ == "__main__":
    main()
