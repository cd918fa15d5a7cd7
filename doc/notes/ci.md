# CI time

CI runs `.ci/run`, which netlists the cells, runs the project's tests and then `signoff run
signoff/pll.toml`. The specification aims at 30 minutes for it. signoff runs one bench at one
corner a job, with as many jobs at once as the machine has cores, and the `fll` and `loop` benches
start some of their runs side by side, each in a folder of its own. Every ngspice run of every
bench takes a core from one pool (`Cores` in `benches/spice_run.py`): one lock file a core in a
folder under the system's temporary folder, shared by all benches on the machine. Runs wait in the
order in which they asked, each holding a locked ticket file while it waits, and a ticket whose
file is no longer locked (its process ended) is removed. `SPICE_CORES` and `SPICE_CORES_FOLDER` set
the pool's size and folder; by default it has one core for each core that the process may run on.

## Full CI runs

Each run below is `.ci/run` on a clean clone with an empty HOME on this machine (8 cores), and its
CPU is the user and system time of the whole run.

| Commit | Wall time | CPU (user + system) | Device-points | Verdict |
|---|---|---|---|---|
| 663ed54 | 37 min 15 s | 13,463 s + 55 s | 5.66e8 | SIGNOFF OPEN |
| e0ea356 | 25 min 9 s | 8,974 s + 48 s | 5.66e8 | SIGNOFF FAIL: `trim_bank` at tt ran out of its 10 minutes |
| 065e603 | 26 min 1 s | 9,107 s + 46 s | 5.66e8 | SIGNOFF OPEN |
| 3aa622c | 23 min 9 s | 8,675 s + 43 s | 5.66e8 | SIGNOFF OPEN |
| cd193de | 25 min 51 s | 9,054 s + 46 s | 5.74e8 | SIGNOFF OPEN |
| 450e265 | 24 min 0 s | 9,453 s + 52 s | 5.74e8 | SIGNOFF OPEN |
| 748d2f5 | 23 min 44 s | 9,409 s + 63 s | 5.77e8 | SIGNOFF OPEN |
| d9adb26 | 22 min 49 s | 8,887 s + 55 s | 5.77e8 | SIGNOFF OPEN |
| c0aa47a | 25 min 22 s | 9,148 s + 75 s | 4.96e8 | SIGNOFF FAIL: the pending row of `fll_handover`, met at every corner, had nothing under it |
| a0f347c | 19 min 57 s | 7,380 s + 51 s | 4.96e8 | SIGNOFF OPEN |
| 56eb432 | 20 min 53 s | 6,009 s + 44 s | 4.65e8 | SIGNOFF OPEN |
| 39e347c | 32 min 0 s | 12,106 s + 100 s | 7.0e8 | SIGNOFF FAIL: `handover` at ff stopped with too small a time step |
| 7660469 | about 47 min | not kept | not summed | SIGNOFF FAIL: `fll` at tt ran out of its 40 minutes beside `make fll-transistor` |
| 7660469 | 31 min 29 s | 11,956 s + 99 s | 6.54e8 | SIGNOFF OPEN |
| 8309d83 | 36 min 17 s | 14,768 s + 172 s | 8.6e8 | SIGNOFF OPEN; the corners moved to ss at -40 C and ff at 125 C, and one `make crossings` run of the `vco` bench shared the machine for the first 15 minutes |
| e5cfb73 | stopped after about 40 min | not kept | not summed | the `pump` bench at ss stopped: a seed's switching run found no operating point with the lock sampler in the detector's block |
| 160cc8d | 43 min 0 s | 18,444 s + 203 s | 1.16e9 | SIGNOFF OPEN; the control logic, the model, sampler, monitor, logic and reset benches and two more faults |
| e061cc7 | 60 min 43 s | 25,708 s + 302 s | 1.23e9 | SIGNOFF FAIL: the pending row of `fll_handover`, now met at ss (0.496%), had nothing under it; the ring's rail pair and the `power_up` bench |
| 7d7352e | 57 min 58 s | 23,664 s + 278 s | 1.23e9 | SIGNOFF OPEN; the pending row of `fll_handover` removed, figures as in e061cc7 |

In the run of 065e603 the benches' own CPU a corner was: `fll` 1,519 to 1,554 s, `loop` 903 to
981 s, `vco` 288 to 302 s, `pump` 124 to 133 s (and as much again for the fault), `trim_bank`
under 1 s; in the run of 3aa622c, which changed only the pool's queue check and put the bench
order of `pll.toml` back, `fll` 1,374 to 1,560 s, `loop` 895 to 969 s, `vco` 264 to 280 s and
`pump` 107 to 117 s. The runs of 663ed54 read `fll` 2,307 to 2,438 s and `loop` 1,351 to 1,384 s for the
same device-points. The run of cd193de has the coded pump, the resized band DAC and the seed runs of the `vco` bench: `vco` 2.12e7 to 2.26e7 device-points and 334 to 362 s a corner, `pump` 7.5e6 and 95 to 108 s (the fault 104 to 121 s), `fll` 8.10e7 to 8.80e7 and 1,386 to 1,548 s, `loop` 7.04e7 and 945 to 1,100 s. The run of 748d2f5 has the `vco` bench on its decks with the bias noise at every speed bin, and the ring's common nodes: `vco` 2.21e7 to 2.34e7 and 384 to 425 s a corner, `pump` 97 to 107 s (the fault 89 to 96 s), `fll` 1,484 to 1,582 s and `loop` 929 to 1,077 s for the same device-points as before.

The run of e5cfb73 was the first with the control logic and its benches. Its `pump` bench at ss
stopped when one seed's switching run found no operating point from either of the bench's two
starts, since the lock sampler now sits in the detector's block, and the run was stopped once
that was seen. With two more starts at 2,000 iterations (160cc8d) the bench runs at every corner.
The run of 160cc8d spent about 1.16e9 device-points with its faults: `vco` 6.6e7 to 8.1e7 a
corner, `fll` 1.26e8 to 1.79e8, `loop` 5.29e7, `model` 3.3e7 to 4.5e7 and as much for its fault,
`pump` 1.38e7 and as much for its fault, `sampler` 4.7e6 and `monitor` 3.8e6. The `logic` and
`reset` benches run no ngspice. The total is over the plan's 1e9 (pending `ci_device_points`).

The run of e061cc7 spent about 1.23e9 device-points: `vco` 7.3e7 to 9.2e7 a corner, with the
ring's sixteen added devices, `power_up` 6.1e6, `fll` 1.27e8 to 1.81e8, `loop` 5.35e7, `model`
3.5e7 to 3.7e7 and as much for its fault, `pump` 1.42e7 to 1.50e7 and as much for its fault. Its
CPU rose by about 7,300 s against the run of 160cc8d, more than the 7e7 more device-points
account for at 18 us each: the `fll` bench at tt took 4,230 s against 3,042 s for 1% more
device-points, and the `loop` bench 919 to 1,068 s against 689 to 721 s for the same count, so
the same work cost about 40% more CPU in this run. The cause was not found; the machine carried
no other run.
The largest single ngspice run is the FLL's lock on transistors at tt, 4.90e7 device-points
against the plan's 5e7 (from `signoff sim benches/design.toml fll_transistor --corner tt` on the
ring with its rail pair, both sides; 4.78e7 before the pair).

## Design failures

**A pending row met by another change.** The rail pair of the ring moved the FLL's hand-over
error at ss from 0.541% to 0.496%, under its 0.5%, so the run of e061cc7 ended SIGNOFF FAIL on a
pending row with nothing under it. The benches run before that commit did not include the `fll`
bench. The row was removed, and the run of 7d7352e ended SIGNOFF OPEN.

**CPU raised by more runs than cores.** In the run of 663ed54 the `fll` bench ran its five seeds
and then its two lock runs side by side at each corner, on top of signoff's one job a core, so up
to about 20 ngspice runs shared 8 cores. The same device-points took 1.5 times the CPU of a run
with no more runs than cores (28 us a device-point in `fll`, against 16 us at tt with fewer runs
beside it), and the wall time was 37 min 15 s. The fix is the pool of cores above. The `loop`
bench now also runs its settling run beside the restart run, and its late and early runs side by
side, which took its wall time at tt from 13 min 56 s to 6 min 26 s (`signoff sim` at tt alone)
with the same figures.

**A bench of short runs starved by the pool.** With the first pool, a waiting run polled every
core and took whichever was free first. In the run of e0ea356 the `trim_bank` bench at tt, a few
small-signal runs, lost every draw for a core to the long runs of the other benches and ran out of
its 10 minutes, which failed the sign-off. Runs now wait in the order in which they asked
(`tests/test_spice_run.py` checks the order, and that a live older ticket holds the queue and a
dead one does not).

## Still open

In the run of 065e603 the `fll` bench at ff started 3 minutes after the others, since signoff
starts its jobs in an order of its own, and each of its sequential band reads then waited behind
the long runs of the benches that asked first: its lock runs started 7 minutes after its last offset
runs ended, and the run ended with only those two runs left. The bench now reads its bands and
makes its lock runs beside its offset runs. At tt its one transistor lock run still starts only
after both fitted runs have settled, since it repeats the side that settled last.

In the run of c0aa47a the benches' own CPU a corner was: `fll` 2,528 s at tt (its lock runs on
transistors), 878 s at ss and 708 s at ff, `loop` 743 to 819 s, `vco` 511 to 556 s, `pump` 124 to
145 s, and the `divider` restart bench and `trim_bank` a few seconds.

The run of 56eb432 on a clean clone (8 cores, empty HOME, `CI=true`) ended SIGNOFF OPEN (exit 0)
in 20 minutes 53 seconds, with 6,009 s of user and 44 s of system CPU, for 4.65e8 device-points:
`vco` 2.34e7 to 2.54e7 and 353 to 382 s a corner, `pump` 7.5e6 and 89 to 98 s, `fll` 9.42e7 at
tt, 5.38e7 at ss and 4.43e7 at ff with 1,325, 534 and 471 s, `loop` 4.80e7 and 567 to 632 s, the
`divider` restart bench 3.44e6, and `trim_bank` under a second.

The run of 39e347c on a clean clone (8 cores, empty HOME, `CI=true`) ended SIGNOFF FAIL (exit 2
from make) in 32 minutes 0 seconds, with 12,106 s of user and 100 s of system CPU, while other
ngspice runs of this machine shared its cores. The one failure off the pending list was the new
`handover` deck at ff, which ngspice stopped at 2.87 ns with too small a time step; tt and ss gave
their figures. The benches spent about 7.0e8 device-points: `vco` 2.35e7 to 2.54e7 a corner,
`pump` 7.6e6 and as much for the fault, `fll` 1.66e8 at tt, 1.30e8 at ss and 1.28e8 at ff (3,015,
2,127 and 2,219 s), `loop` 4.88e7, the `divider` restart bench 3.8e6 and `handover` 8.8e5. The
`fll` bench now runs the trim of the five seeds, the strobed latch and a search read on the ring
in CI, which took it over its share (pending `fll_device_points`).

Two runs of 7660469 followed, which put the trim bits of the trim deck through 1 kOhm instead of
eight bench drivers and stopped the search reads at 17 cycles of integration. The first shared the
machine's cores with `make fll-transistor`, whose six transistor lock runs held six cores of the
pool for its first 25 minutes. Its `fll` bench at tt then ran out of its 40 minutes in its
transistor lock run, which failed the sign-off (SIGNOFF FAIL); the other benches gave their
figures. The second, on a clean clone with nothing else running, ended SIGNOFF OPEN (exit 0) in
31 minutes 29 seconds, with 11,956 s of user and 99 s of system CPU, for 6.54e8 device-points with
the fault: `vco` 2.35e7 to 2.54e7 and 433 to 469 s a corner, `pump` 7.6e6 and 106 to 122 s (the
fault as many device-points), `fll` 1.57e8 at tt, 1.10e8 at ss and 1.08e8 at ff with 3,085, 1,856
and 2,142 s, `loop` 4.88e7 and 749 to 823 s, the `divider` restart bench 3.78e6 and `handover`
1.21e6. The `fll` bench at tt ended last: its fitted lock runs ended about 9 minutes into the run
and its transistor lock run from below about 20 minutes after that. The run is over the 30
minutes that CI aims at, and a run beside other ngspice work on the machine can run the `fll`
bench at tt out of its 40 minutes.
