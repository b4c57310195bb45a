# ----------------------------------------------------------------------------
# model_bench.py    Model figures at fixed codes and levels
# ----------------------------------------------------------------------------

import os

import cocotb

from routine import IF_HZ, HIGH_HZ, SMALL_V, Tester

AMPLITUDES_V = (0.03, 0.06, 0.12, 0.2)


@cocotb.test()
async def figures(dut):
    tester = Tester(dut)
    figures = {}

    # bandwidth, with and without the front pole
    for code in (8, 12):
        figures[f"gain_100_{code}"], _ = await tester.tone(code, SMALL_V, IF_HZ)
        figures[f"gain_300_{code}"], _ = await tester.tone(code, SMALL_V, HIGH_HZ)

    # compression
    for amplitude in AMPLITUDES_V:
        figures[f"gain_8_{amplitude * 1e3:.0f}mv"], _ = await tester.tone(8, amplitude, IF_HZ)

    # offset, supply and floor flag
    for code in (3, 8):
        _, mean = await tester.tone(code, SMALL_V, IF_HZ)
        figures[f"offset_mv_{code}"] = 1e3 * mean
        figures[f"idd_ma_{code}"] = 1e3 * tester.supply()
        figures[f"floored_{code}"] = tester.floored()

    with open(os.environ["RAKORA_BENCH_RESULTS"], "w") as stream:
        for name, value in figures.items():
            stream.write(f"{name} = {value}\n")
