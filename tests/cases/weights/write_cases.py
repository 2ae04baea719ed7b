#!/usr/bin/env python3
# ============================================================================
# write_cases.py  writes the weights_dnl.py test cases beside it
# ============================================================================
"""Each case is the bench output that weights_dnl.py reads, with weights in
units of one capacitor, so the known answers can be worked by hand."""

import os

ORDER = ["b7", "b6", "b5", "b4", "term", "sample", "b3", "b2", "b1", "b0", "half"]
IDEAL = dict(b7=8, b6=4, b5=2, b4=1, term=1, sample=16, b3=1, b2=1, b1=1, b0=1, half=1)
RATIOS = dict(n1=0.5, n2=0.25, n3=0.125, n4=0.0625, n5=0.03125)
HERE = os.path.dirname(os.path.abspath(__file__))


def write(name, header, up, down=None, drop=(), cut=None, garble=None, vref=(1.0, 1.0)):
    down = down or up
    lines = ["* " + line for line in header] + ["* written by write_cases.py"]
    for group in ORDER:
        for side, table in (("up", up), ("down", down)):
            key = f"{side}_{group}"
            if key in drop:
                continue
            value = f"{table[group]:.10g}" + ("x" if key == garble else "")
            lines.append(f"{key} = {value}")
    lines += [f"ratio_{tap} = {ratio:.10g}" for tap, ratio in RATIOS.items()]
    lines += [f"vref_ladder_off = {vref[0]:.10g}", f"vref_ladder_on = {vref[1]:.10g}"]
    text = "\n".join(lines) + "\n"
    if cut:
        text = text[:text.index(cut) + len(cut)]
    with open(os.path.join(HERE, name + ".log"), "w") as handle:
        handle.write(text)


write("ideal", ["Ideal weights, both signs alike: every figure reads 0."], IDEAL)
write("swapped_b6_b5", ["b6 and b5 swapped: the 64 carry steps by 2 - 5.9375 units, -63 LSB,",
                        "so DNL -64 there and +32 at the 32 carry."],
      dict(IDEAL, b6=2, b5=4))
write("wide_b4", ["b4 half an LSB (1/32 unit) heavy: DNL +0.497 at the 16 carry and",
                  "-0.501 at the 32, 64 and 128 carries, against a mean step of 0.0626225 units."],
      dict(IDEAL, b4=1.03125))
write("sign_b7_worse", ["up and down differ by 0.598 % on b7 and 0.299 % on b3."],
      dict(IDEAL, b7=8.048, b3=1.003), dict(IDEAL))
write("sign_b3_worse", ["up and down differ by 0.299 % on b7 and 0.598 % on b3."],
      dict(IDEAL, b7=8.024, b3=1.006), dict(IDEAL))
write("sum_high", ["The sixteen sampling units read 16.016 against 16 for their groups: 0.0999 %."],
      dict(IDEAL, sample=16.016))
write("sum_low", ["The sixteen sampling units read 15.984 against 16 for their groups: 0.1001 %."],
      dict(IDEAL, sample=15.984))
write("missing_down_half", ["down_half is missing."], IDEAL, drop=("down_half",))
write("garbled_up_b7", ["up_b7 is not a number."], IDEAL, garble="up_b7")
write("truncated", ["Cut off in the middle of the tap ratios."], IDEAL, cut="ratio_n3 = 0.12")
write("zero_b0", ["b0 weighs nothing in both signs."], dict(IDEAL, b0=0))
write("reference_drop", ["Ideal weights, vref 0.32 mV lower with the ladder on: the codes below",
                         "the 32, 64 and 128 carries widen by 32, 64 and 128 times 0.32 mV over",
                         "0.99968 V, +0.01024, +0.02049 and +0.04097 LSB."],
      IDEAL, vref=(1.0, 0.99968))
write("reference_rise", ["vref higher with the ladder on than off, which no circuit here gives."],
      IDEAL, vref=(1.0, 1.001))
