# Closed loop

## Runs

The loop bench (`benches/loop_bench.py`, bench `loop`) works at one corner in four steps. It
searches the band for 4.75 GHz at N = 19 on the transistor ring, buffer and divider input, with
`vctrl` at mid-supply and a window check at 0.40 and 0.60 VDD, then fits a cubic to the ring's
frequency over the control window of that band. It measures the pump's current into the lock
voltage at that band. The settling run keeps the PFD, pump, filter and bias on transistors and
replaces the ring and divider by `benches/ring_divider_model.sp`, a phase integrator that follows
the fit. It starts 25 mV above the lock voltage with the feedback edge about 120 ps late and runs
400 reference cycles. Last come two runs of ten reference cycles on every block's transistors,
started at the lock voltage with the feedback edge 40 ps late and 40 ps early.

| Figure | Run | Meaning |
|---|---|---|
| `start_error_ps` | settling | phase error at the first reference edge |
| `wander_ps` | settling | peak-to-peak phase error over the last 20 reference cycles |
| `agreement_pct` | settling and model | worst gap in `vctrl` between the model and the run, sampled mid-cycle, as a share of the 25 mV step |
| `count_errors` | transistor | divided periods whose count of buffer cycles is not 19 |
| `wrong_sign_runs` | transistor | runs in which C1 moved against the phase error over the first three cycles |
| `power_without_corrector_mw` | transistor | supply power over the ten cycles, the corrector not yet built |

`make lock-full` runs the whole loop on transistors from the settling run's starting point
instead, through `benches/lock_full.toml`.

## Design failures

**Pump idle under uic.** The first settling run started from `uic`, so the bias and the pump's
replica loop began at zero and `vctrl` did not move for 120 ns while the phase error ran away.
The run now solves the operating point with the starting voltages as `.ic`, with `up` and `dn`
held low so that the PFD's flip-flops are not found metastable.

**Correction sign read from `vctrl`.** The first check of the ten transistor cycles compared
`vctrl` a quarter period before the first and the last reference edge. Both runs moved up, since
`vctrl` carries the last pump pulse on C2, which decays through R with about 8 ns, and the
proportional path turns a 40 ps error within a few cycles. The check now reads the charge on C1
over the first three cycles, which follows the sign of the phase error.

**Settling run step.** A 2 ps maximum step cost 1.2 s of CPU a reference cycle. A 10 ps maximum
step cut that by four and moved the phase error by under 1 ps once settled, but at ff the run
stopped with a time step too small at the first reference edge. The maximum step is now 5 ps,
which ran at every corner.

**Operating point at ss and ff.** The ring fit and the transistor runs found no operating point
at ss and ff, with the divider's dynamic nodes and the ring's starting kick in the same solve.
Every node of the loop bench's decks now carries 10 nS to ground (`rshunt`), which moves the
ring's frequency by 0.2% and loads `vctrl` with about 3.5 nA. The fit and every run use the same
shunt, so the lock voltage stays consistent.

**Ideal edges into the PFD.** Driving `ref` and the behavioural `fb` straight from sources
through 200 Ohm stopped the ff run with a time step too small at `ref`. Both now come through two
inverters of the kit's devices, each input with 1 fF, and every net between blocks carries
1 fF times `wire_scale`.

**Transistor runs on the stock simulator.** The CI's ngspice took four times the CPU of the
session build on the ring decks, so the loop bench costs about 35 minutes a corner there, against
about 8 here.

**No operating point for the restart run at ss.** On CI's ngspice the run that finds the
divider's first edge after its restart stopped at ss with a time step too small at `ref` during
the operating point, so the ten transistor cycles were not run there. The same deck solved at tt
and ff. It stands open.

**Agreement at ff.** The model and the settling run differ by 18% of the 25 mV step at ff, against
about 1% at tt and ss. The settling run there ends with a static phase error of -10 ps, where the
other corners end within 2 ps, so the pump's charge near zero phase is the first suspect.
