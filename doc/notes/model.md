# Loop model

The loop model in `model/pll_model.py` describes the charge-pump loop in three forms. The continuous open-loop gain carries a half-period lag for the PFD's sampling and the loop delay of the PFD and divider. The sampled loop gain in z is exact for the linearised loop. The time-domain run goes cycle by cycle, with a pump pulse as long as the phase error, and integrates the filter and the ring's phase exactly over the pulse and the rest of the cycle. It is the model that is compared with the transistor settling run.

The phase error is the feedback edge minus the reference edge, so a positive error is a late feedback edge and gives an up pulse. Time zero is the first reference edge. The frequency-locked loop is modelled as a first-order loop with a gain per second and a slew limit, settling towards its trimmed offset.

## Planned loop

The loop was checked with Icp 20 uA at typical, Kvco/N 143 MHz/V at N = 19, R 9 kOhm, C1 22 pF, C2 0.9 pF and no loop delay. The spread is a grid of five points each over res_scale 0.8 to 1.2, cap_scale 0.9 to 1.1 and Kvco within 15%, with the pump current scaled by 1/res_scale so that Icp·R holds.

| Case | Model | Bandwidth (MHz) | Phase margin (deg) |
|---|---|---|---|
| typical | continuous with half-period lag | 6.02 | 64.7 |
| typical | sampled | 5.70 | 67.3 |
| spread | continuous with half-period lag | 5.07 to 7.10 | 62.7 or more |
| spread | sampled | 4.83 to 6.66 | 65.0 or more |
| spread, Icp fixed at 20 uA | continuous with half-period lag | 4.10 to 8.65 | 60.9 or more |
| spread, 21.5 uA at typical | worst of both | 5.20 to 7.68 | 62.4 or more |

A loop delay of 200 ps widens the bandwidth by at most 0.05 MHz and takes at most 0.25 degrees of margin.

From a 0.5% frequency error at hand-over, the phase error stays under 10 ps after 0.536 us at typical, with a peak of 165 ps. Over the 27 corners of res_scale 0.8, 1.0 and 1.2, cap_scale 0.9, 1.0 and 1.1 and Kvco at 0.85, 1.0 and 1.15 of nominal, it takes 0.364 to 0.752 us. The slowest case is res_scale 1.2, cap_scale 1.1 and the low Kvco. A starting phase error of 100 ps adds 20 ns at typical.

## Design failures

**Bandwidth floor of the sampled loop.** The exact sampled loop reaches only 4.83 MHz at the low Kvco, below the specification's 5 MHz, where the continuous model gives 5.07 MHz. C2 smooths the kick of each pump pulse, so the sampled loop has almost no lag beyond that of the continuous loop without sampling. The half-period lag of the usual approximation adds peaking and widens the -3 dB bandwidth by about 5%. The spread of the loop is therefore judged on both models, taking the worst of each figure. A pump current of 21.5 uA at typical, with Icp·R held, brings the spread inside the limits on both models. The pump current is set in the pump block, so this stays open until the pump is trimmed to the measured ring gain.

**Pump current fixed over corners.** With Icp held at 20 uA while R moves by 20%, the bandwidth spreads from 4.10 to 8.65 MHz, outside both limits. The loop needs the pump current set across a resistor of the filter's kind.

**First feedback edge placed early.** A starting phase error of +200 ps came out as 199.75 ps, because the up pulse begins at the reference edge and speeds up the ring before the feedback edge arrives. The starting phase of the ring now includes that stretch of the pulse, so the first error is exactly the one asked for.

**CPU time of small matrix exponentials.** A 1000-cycle run used four times its wall time in CPU, because the linear algebra library started threads for each 4 by 4 matrix exponential. The model is to be run with `OPENBLAS_NUM_THREADS=1` set, which keeps a 1000-cycle run at 0.5 s of CPU.
