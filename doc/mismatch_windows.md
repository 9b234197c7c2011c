# Mismatch readings of the cal bench

The cal bench holds vctrl with an ideal source, which is the instrument that reads the pump
current. With both sources pumping into vctrl it steps the control voltage from 0.6 to 1.1 V in
0.1 V steps, once before the trim search (code 16) and once after it, and reads Iup - Idn as the
mean of the instrument's current over a 40 ns window in each step.

## Where the windows sit

Each step is held 200 ns (the first, from vcal down to 0.6 V, 300 ns), and its window ends 5 ns
before the 2 ns ramp to the next step, so no reading carries the instrument's charging current.
A step of vctrl also disturbs the mirror gates through the sources' gate-drain capacitance, and
vbp recovers through its diode with a time constant of about 40 ns. A 10 ns breakdown of one step
at tt (the drawn core of the previous release) showed the reading still falling by about 230 nA
between 40 and 90 ns after the step, so every window starts 150 ns after its step. The bench
reads each window a second time 5 ns earlier and prints the largest change as window_shift_na.

## One code at two calibration voltages

Where the search ends on the same code at vcal 0.6 and 1.1 V, the readings after the trim must
agree, because only the history before them differs. `make cal-windows` runs the cal bench at
tt, seeds 1 and 2, at both voltages, once with device bypass as in CI and once with it off, on
the extracted cp_core with the interlocked drivers.

| Run | Seed, code | Readings at 0.6 to 1.1 V, vcal 0.6 V (nA) | The same, vcal 1.1 V (nA) | Worst difference (nA) | window_shift_na |
|---|---|---|---|---|---|
| bypass on (CI) | 1, 16 | -40.9 -55.1 -71.7 -80.1 -89.6 -88.5 | -46.4 -64.1 -77.3 -83.0 -91.9 -84.2 | 9.0 | 2.4 to 5.8 |
| bypass on (CI) | 2, 17 | 132.5 113.5 64.3 86.8 76.5 62.6 | 112.5 106.6 96.0 80.6 65.8 85.7 | 31.7 | |
| bypass off | 1, 16 | -37.4 -56.8 -71.8 -81.3 -88.8 -97.0 | -37.5 -56.8 -71.8 -81.3 -88.8 -97.0 | 0.2 | 0.28 to 0.29 |
| bypass off | 2, 17 | 119.6 102.6 88.6 79.5 72.8 65.6 | 119.4 102.6 88.6 79.5 72.8 65.6 | 0.2 | |

With bypass off the readings of one code agree within 0.2 nA, so the windows are clear of the
ramps and settled. With bypass on they scatter by up to 30 nA from the smooth curve, because the
currents of bypassed devices are extrapolated within the voltage tolerance. That is 0.06 % of
Icp against the 2 % row and the 1 % stretch row. Bypass off costs about a third more CPU time a
run, so CI keeps it on, and its mismatch figures carry this tolerance.

Before these repairs the same CI deck at tt, seed 1 read 1.55 % at vcal 0.6 V, and its last
reading at 1.1 V was 779, 449 and 106 nA for vcal 0.6, 0.85 and 1.1 V with one final code 19.
