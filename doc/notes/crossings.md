# Crossings

The corners of the locked limits pair slow devices with the cold end and fast devices with the hot
end, since the ring's starved stages run faster hot at 0.7 V. The specification's ranges also
allow the other pairings, so `make crossings` runs the shortest bench of each block once at five
crossings, outside CI:

| Crossing | Process | Supply (V) | Temperature (C) | R and C |
|---|---|---|---|---|
| `ss_hot` | ss | 0.665 | 125 | high (1.2, 1.1) |
| `ff_cold` | ff | 0.735 | -40 | low (0.8, 0.9) |
| `ff_hot_low_supply` | ff | 0.665 | 125 | low (0.8, 0.9) |
| `ss_devices_low_passives` | ss | 0.70 | 25 | low (0.8, 0.9) |
| `ff_devices_high_passives` | ff | 0.70 | 25 | high (1.2, 1.1) |

The benches are `vco` (ring), `power_up` (ring, bias, filter and buffer from a supply ramp), `pump` (detector, pump, filter and bias), `divider`, `handover`,
`trim_bank` and the design bench `fll_lock` (the FLL's two lock runs on the fitted ring, nominal
die at the middle trim code). The divider and hand-over decks hold no resistor or capacitor that
scales, so at the two crossings of the passives they run with the devices, supply and
temperature alone. The power-up deck's passives sit in the cells it includes, which signoff does
not count as the deck's own, so it runs the same way there, with the passives at the scales of
its corner. `doc/notes/crossings_runs.md` holds every row that signoff printed. All
figures come from the schematic, from `signoff sim` runs on the commits of the moved corners with
`band_range`, the slvt `div23` cells and the tuning diode's source switches.

## What moved

The ring, with its rail pair, keeps every range, overlap, band-ratio, pick and seed row at every
crossing. The pick keeps band 15 at mid-supply between 5.39 and 5.58 GHz, greatest over the
nominal die and the named seeds. The band ratio that the pick relies on is smallest at ff, 0.665 V
and 125 C, 2.14 against 2.05, next to 2.13 at the ff corner. The overlap is least there too
(41.4%), and the divider follows the ring's reachable maximum at every crossing. The bias jitter
stays between 1.03 and 1.36 ps, the highest at ff and -40 C. The band current's spread rises to
8.09% sigma at ff and -40 C, and the band step reaches 0.573 of a span at ff and 0.665 V; both
rows stand on the pending list already.

The pump holds its static phase between 3.9 and 6.9 ps, its spur at -84 dBc or lower and its
up/down match within 2.5% sigma. The divider's first edge stays between 0.111 and 0.482 ns, and
the hand-over's first up pulse at or under 0.542 ns. The trim bank's carries stay within 0.98 to
1.00 of bit 0.

The FLL's lock runs at the middle trim code end 0.14% to 2.19% off, which is the nominal die's
offset before trim at each crossing, within the trim's range of about 10%. The trim itself and
the hand-over after it were not run at the crossings, so the `fll_handover` row is not shown
there; this stands on the pending list as `crossings_fll_trim`.

The lock sampler and the window monitor were run at the five crossings after they were built
(`python3 benches/crossings.py --bench sampler --bench monitor`, the other benches' last logs kept
in the table). The sampler flags 50 ps and stays clean at 20 ps at four of them. At ss and 125 C
its bench stopped, because its fine search read one cycle clean and another flagged at 48 ps, so
the late threshold sits near 48 ps there against 33 ps at the corners; this stands on the pending
list as `crossings_sampler_ss_hot`. The monitor's lower and upper comparators trip within 2.5 to
8.5 mV of 0.40 and 0.60 VDD at every crossing. The comparator that reads the window's half trips
19.5 mV below 0.50 VDD at ss and 125 C, 13.5 mV above at ff and -40 C and 10.5 mV below at ff and
0.665 V, since the bias block's `vmid` moves that much; it only chooses the half of the pump code,
and it stands on the pending list as `monitor_half`.

The `pump` bench was run again at the five crossings once the lock sampler joined the detector's
block (commit 160cc8d, `python3 benches/crossings.py --bench pump`). Every row held: static phase
4.0 to 7.1 ps and the spur -83 to -89 dBc. The detector's reset pulse ran from 34.3 to 61.9 ps over
the crossings, outside the plan's 40 to 60 ps at both ends, as it is at ff (`pfd_reset_pulse`).

The ring's power-up bench was run at the five crossings once the ring had its rail pair
(`python3 benches/crossings.py --bench power_up`, the other benches' rows kept in the table). The
ring starts at every crossing, from 1.06 GHz (ss devices at 0.70 V and 25 C) to 2.10 GHz (ff at
0.665 V and 125 C), with a differential swing of 0.95 to 1.51 VDD. The `vco`, `divider` and
`handover` benches were run again at the five crossings on the ring with its rail pair and with the `div23` count stage that has its p device
next to the stage node (`python3 benches/crossings.py --bench vco --bench divider --bench
handover`): the first edge stays between 0.111 and 0.482 ns and the first up pulse at or under
0.544 ns.
The rows of `pump` and `fll_lock`, whose benches also run the ring, and of `sampler`, `monitor`
and `trim_bank` at the crossings come from the ring before its rail pair and were not run again.

## Cases

Powered up from zero at ss, 0.665 V and 125 C, the ring before the rail pair latched in common
mode and gave no clock (`power_up` at 0 GHz and 0 VDD of swing); the oscillator note gives the
cause and the mend. The ring decks of the `vco` bench start from an `.ic` and had not shown it.

The first `make crossings` run of the power-up bench failed at the two crossings of the passives:
signoff refused `--at cap_scale` for a deck whose own text names no scaled resistor or capacitor,
although the cells that it includes hold them. The script now leaves the passive settings out for
that bench, as for the divider and hand-over decks.

At ss and 125 C the first run of the `vco` bench stopped: band 0 of setting 0 at 0.30 VDD runs at
1.3 GHz there, and after the bench's 1 ns of settling its period still moved by 0.65% over the
next cycles, against the bench's 0.5%. The bench now runs such a point once more after 4 ns,
as its seed runs do, and the crossing was run again with that change.

The first `make crossings` runs shared the machine with other long runs. The `vco` bench at every
crossing and `trim_bank` at three of them stopped at their time limits while their runs waited
for cores, and signoff refused the divider and hand-over decks at the crossings of the passives,
since those decks use no resistor or capacitor that scales. The script now leaves the passive
settings out for such decks, the `vco` bench has 60 minutes, and every bench was run again, each
`vco` and `trim_bank` run with a core pool apart from the other benches on the machine. The table holds the last run of each.
