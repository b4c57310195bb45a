# Second-order intercept: bench floor and first measurements

## 1. Bench

benches/iip2.sp drives the whole circuit with two tones of -30 dBm available each from 100 ohm at 24.10 and 24.25 GHz (IF offsets of 100 and 250 MHz) and takes the products in a 40 ns Hann window after 40 ns, at 1 ps. Its 25 MHz bins put every tone and product two bins or more apart: tones at 100 and 250 MHz, IM2 at 150, IM3 at 50 and 400, harmonics at 200 and 500, the sum at 350. It prints IM2 at the output in dBc of the 100 MHz tone and the IIP2 (the tone's available power less that), the differential and common-mode product at the IF nodes, the product at the collectors, and the gain of each stage at 100 MHz.

## 2. Failure of the first window

A rectangular 20 ns window after 20 ns read -72 dBc on the symmetric schematic view, and -58 to -80 dBc as its start slid from 6 to 30 ns. The same figures came with reltol 1e-5, so they were not numerical. The tones' amplitude still moves by about 10 uV in 33 mV there, while the bias and the IF nodes' common mode (time constant near 10 ns) settle, and a rectangular window leaks that into the IM2 bin next to the 100 MHz tone. A straight line taken out of each waveform made it worse, because the tones themselves correlate with time over two periods.

## 3. Fix and known-answer runs

The 40 ns Hann window after 40 ns reads the figures below (`signoff sim ... --schematic --corner tt`, 2026-12-21, commit 95cf060, schematic view of every block).

| run | IM2 at the output (dBc) | at the IF nodes (dBc) |
|---|---|---|
| symmetric schematic (signoff/rakora.toml iip2) | -95.9 | -96.1 |
| one IF return 1 % high (tests/cases/iip2_known.toml iip2_return_high) | -92.6 | -92.6 |
| one IF return halved (tests/cases/iip2_known.toml iip2_return_half) | -59.3 | -59.4 |

The floor moved between -87 and -111 dBc as the window's start moved from 20 to 60 ns in a 100 ns run, so figures near -90 dBc are not resolved. The common mode at the IF nodes is -31.1 dBc of the differential signal (0.93 mV at 150 MHz). The halved return converts it 33 dB more than the 1 % return, as the ratio of their conductance steps (40 dB) with the floor added allows. A first-order estimate, the extra current of the halved return into the IF nodes' differential impedance taken as twice the 400 MHz output resistance (195 ohm a side), gives -71 dBc, 12 dB under the reading. The differential impedance at 150 MHz is not measured yet, so this known-answer run stands in signoff/pending.

## 4. Measurements

The two-level slope (-30 and -36 dBm a tone), the nominal runs at tt, slow_cold and fast_hot and the 20 fixed-seed samples at tt were started with the commands of `make iip2` on commit 7e5221f, run one by one so that the samples did not wait for the corners. The machine was loaded far past its cores by other simulations (load near 20 on 8 cores), and every run stopped at signoff's time-out: first at 30 minutes of wall time, then, with the bench's time-out raised to 60 minutes, at 60 minutes with about 14 CPU minutes done. The samples were stopped after 40 minutes to free the cores. No figure of these runs is recorded. An unloaded 40 ns run of the extracted view took 7.2 CPU minutes (commit 95cf060 less its window change), so an 80 ns run needs about 15, and 20 samples about 5 CPU hours. A coarser time step, checked against the floor above, would make the samples cheaper.

One nominal run at tt did finish, made in another working tree whose circuit is that of main and whose bench is that of commit 95cf060 (`signoff sim signoff/rakora.toml iip2 --corner tt`, extracted mixer core and IF buffer, code 6). It gives the figures below.

| figure | value |
|---|---|
| IM2 at the output | -72.5 dBc (IIP2 +42.5 dBm) |
| differential IM2 at the IF nodes | -76.2 dBc |
| common-mode product at the IF nodes | -33.1 dBc of the differential signal |
| product at the collectors | 0.70 uV differential, 0.040 mV common mode |
| gain, pre-amplifier / mixer / IF buffer / total | 12.57 / -5.08 / 0.14 / 7.62 dB |

The nominal design thus meets +40 dBm at tt by 2.5 dB. The output's product is 3.7 dB above the IF nodes' differential one, so part of it is made in the IF buffer. Whether the worst of 20 samples holds +40 dBm is not known yet.

