# Blocker folding

Every resistor of the loop is a switched-2R branch, so the input branch's conductance is a 10 MHz square wave between 1/R2 and 1/R1, with R2 = 9/4 R1. An input tone near k times 10 MHz is multiplied by the k-th line of that wave and lands in the band at its distance from the line. Odd levels alternate two half-slot counts in successive periods, so the conductance also has lines at odd multiples of 5 MHz. A receive filter must hold each fold 40 dB or more below the in-band response at the frequency where it lands, and the present branches miss that by far. The rows alias and alias_mismatch of signoff/saltune.toml judge it, and both are on signoff/pending.

## Bench

The command bench alias (saltune/benches.py) trims at 27 C and 1.8 V with the production search, and then runs the whole filter twice at the trimmed code and at the corner's own temperature and supply, through filterdeck.run:

- The blocker run has one blocker near each line of the conductance. Each tone is 50 mV differential peak from stacked SIN sources through the usual 100 Ohm per side.
- The reference run has in-band tones of the same size at exactly the fold frequencies.

Both runs last 23 us and are read over the 20 us after 3 us. saltune/alias.py takes a single-bin DFT of ngspice's record, with the waveform piecewise linear between its uneven time points and the repeated points at breakpoints dropped. It refuses a window that does not hold a whole number of periods of every tone of the run and of 10 MHz, and a record with a NaN, time that runs backwards, a step longer than 1/16 of the fastest tone's period, or a window outside the record.

| Label | Blocker | Fold | In worst_db |
|---|---|---|---|
| fclk | 9.95 MHz | 50 kHz | yes |
| 2fclk | 20.15 MHz | 150 kHz | yes |
| 3fclk | 29.75 MHz | 250 kHz | yes |
| 4fclk | 40.35 MHz | 350 kHz | no |
| 5mhz | 5.45 MHz | 450 kHz | yes |

The fold figure of a blocker is the output at its fold frequency over the blocker at the filter's input pins, against output over input of the reference tone at that frequency, in dB, printed as an attenuation (40 means 40 dB below the in-band response). worst_db is the smallest of those marked above, the blockers up to 30 MHz and the 5 MHz alternation. 4fclk is printed for reference only. The bench also prints each fold frequency, the in-band gain there and the trimmed code.

We moved the folds from multiples of 100 kHz in a 10 us window to odd multiples of 50 kHz in a 20 us window. With folds at 100 to 500 kHz, most sums and differences of two blockers (9.9 and 20.2 MHz give 10.3 MHz, for example) fold by a multiple of 5 MHz onto another blocker's bin. With folds at odd multiples of 50 kHz, every such product falls on an even multiple, which no fold bin is. alias.check_plan refuses a blocker list for which this, or a blocker's own fold onto a single bin, does not hold, so the list can be extended with blockers near multiples of 2.5 MHz. The bench prints the largest output at the even bins from 100 kHz up to the one above the highest fold (500 kHz today) as products_db, relative to the in-band response at 50 kHz, and it read 78.8 to 84.1 dB in every run. Third-order products can still land on a fold bin, but they are far smaller again. The longer window costs 46 us of simulation in place of 26 us, so a corner takes about 900 CPU s in place of about 600 s (the trim took about 200 s and each transient about 15 s per simulated microsecond at tt).

The bench fails when the duty line does not rise once per period in either run's window, since a generator that never started would leave the branches unswitched and the folds at the numerical floor.

## Run

    signoff sim signoff/saltune.toml alias --corner tt,ss_cold,ff_hot -j 3 --out build/records/alias

The run was made at commit 1912a1d. int2 is simulated as its extraction (Magic, capacitance only) and every other block as its schematic, as signoff/saltune.toml does, so every figure below comes from the schematic with int2 extracted. `--corner` replaces the rows' own corners, so the same command ran the four mismatch samples of alias_mismatch at each of the three corners and not only at tt (sample k with seed k, the kit's mismatch switch on and no process draw). CPU time is the bench's own cpu_s, trim included. The 14 runs that finished took 13159 s in all.

## Results

Fold figures in dB below the in-band response at the fold frequency. The level of each code comes from the code table of rtl/duty_gen.sv.

| Run | Code | Level | fclk | 2fclk | 3fclk | 4fclk | 5mhz | worst_db | products_db | CPU |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 8 | 27 | 12.20 | 23.95 | 24.43 | 25.44 | 37.33 | 12.20 | 81.5 | 905 s |
| ss_cold | 13 | 52 | 19.21 | 20.79 | 24.03 | 29.69 | 85.25 | 19.21 | 80.4 | 907 s |
| ff_hot | 3 | 9 | 17.34 | 18.13 | 19.95 | 22.07 | 35.20 | 17.34 | 82.5 | 904 s |
| tt sample 1 | 8 | 27 | 12.21 | 23.95 | 24.45 | 25.44 | 37.27 | 12.21 | 83.8 | 981 s |
| tt sample 2 | 8 | 27 | 12.19 | 23.92 | 24.43 | 25.41 | 37.26 | 12.19 | 81.3 | 1003 s |
| tt sample 3 | 8 | 27 | 12.24 | 23.99 | 24.48 | 25.48 | 37.37 | 12.24 | 83.8 | 970 s |
| tt sample 4 | 8 | 27 | 12.19 | 23.92 | 24.43 | 25.41 | 37.25 | 12.19 | 81.2 | 946 s |
| ss_cold sample 1 | 13 | 52 | 19.21 | 20.80 | 24.03 | 29.64 | 88.40 | 19.21 | 78.9 | 941 s |
| ss_cold sample 2 | 12 | 46 | 15.88 | 19.89 | 30.17 | 32.95 | 84.84 | 15.88 | 79.8 | 947 s |
| ss_cold sample 3 | 13 | 52 | 19.26 | 20.84 | 24.05 | 29.65 | 79.71 | 19.26 | 79.9 | 937 s |
| ss_cold sample 4 | | | | | | | | no value | | |
| ff_hot sample 1 | 3 | 9 | 17.34 | 18.14 | 19.94 | 22.08 | 35.22 | 17.34 | 84.1 | 920 s |
| ff_hot sample 2 | 3 | 9 | 17.31 | 18.11 | 19.92 | 22.04 | 35.17 | 17.31 | 78.8 | 933 s |
| ff_hot sample 3 | 3 | 9 | 17.39 | 18.19 | 19.99 | 22.13 | 35.22 | 17.39 | 79.7 | 926 s |
| ff_hot sample 4 | 3 | 9 | 17.31 | 18.12 | 19.92 | 22.04 | 35.22 | 17.31 | 80.6 | 938 s |

The worst fold is the one near 10 MHz at tt, 12.2 dB, against the 40 dB of both rows. ss_cold sample 4 gave no value, because its blocker run found an operating point only through ngspice's transient fallback, which the bench refuses. That sample is the one that the open item startup_detect_margin already names at ss_cold. The row alias_mismatch runs at tt only, where all four samples finished, so signoff's own table for this command reads it as not measured only because of the ss_cold sample.

Levels 52 and 46 are even, so those runs have no 5 MHz line and their 5mhz figure sits near the floor of the run. The in-band gain at the fold frequencies at tt was 6.00, 5.97, 5.75, 5.08 and 3.81 dB from 50 to 450 kHz. Apart from the 5mhz figures at that floor, mismatch moves no fold by more than 0.1 dB at a given code, because each fold is set by the ratio of a branch's two resistors and by the duty. Only ss_cold sample 2 moved, and only because its trim picked code 12.

## Check against the branch's Fourier coefficients

If only the input branch mixes, the fold of the k-th line is the k-th Fourier coefficient of the conductance over its mean. For a duty D on R1,

    |Gk| / G0 = (G1 - G2) |sin(pi k D)| / (pi k) / (G2 + D (G1 - G2)),   G2/G1 = 4/9

and the 5 MHz line of an odd level, whose periods differ by one half slot (1/32 of the period), is about (G1 - G2) / 64 / G0. With D = level/64, ignoring the dead time between the phases:

| Corner | D | fclk | 2fclk | 3fclk | 4fclk | 5mhz |
|---|---|---|---|---|---|---|
| tt, predicted | 27/64 | 11.95 | 24.24 | 23.83 | 25.33 | 37.86 |
| tt, measured | | 12.20 | 23.95 | 24.43 | 25.44 | 37.33 |
| ss_cold, predicted | 52/64 | 19.20 | 20.80 | 23.80 | 29.14 | none |
| ss_cold, measured | | 19.21 | 20.79 | 24.03 | 29.69 | 85.25 |
| ff_hot, predicted | 9/64 | 16.79 | 17.67 | 19.22 | 21.62 | 35.59 |
| ff_hot, measured | | 17.34 | 18.13 | 19.95 | 22.07 | 35.20 |

The measured folds agree with the coefficients within 0.75 dB, so the input branch sets them and the trimmed duty decides which line is worst. By the same formula, the worst of the first three lines lies between 11.9 and 25.3 dB at every code from 1 to 14 (codes 0 and 15 do not switch), so no trim code comes near 40 dB.

## Room for the slices' lines

The five blockers fill the five odd bins below 500 kHz. Interleaved slices whose extra half slots rotate over four periods leave lines at multiples of 2.5 MHz, strongest near 7.5 MHz for a round-robin rotation and near 17.5 to 25 MHz for the searched patterns of the levels that are 2 mod 4. Blockers near those lines will fold onto 550, 650 and 750 kHz, above the band. Each fold is still read against a reference tone at its own frequency in the same reference run, so the figure keeps its meaning there although both outputs are smaller. alias.check_plan accepts such a list with the slices' 2.5 MHz line spacing and refuses it with today's 5 MHz, and the product bins then run up to 800 kHz (tests/test_alias.py). No second blocker run is needed.

## Cost

The bench is listed first in signoff/saltune.toml, since signoff starts the benches in the order of the file and each alias run is the longest single run of CI. At 3efeaf2 it was listed last, and its seven runs of about 1,100 CPU s each ran after everything else. The generator's RTL now takes its clock from a digital oscillator (benches/README.md, section Clocks) and the trim uses the short ramp schedule, so a run at tt costs 414 CPU s in place of 1,089 (make profile, benches/README.md).

## Next

Each branch will be split into four interleaved slices driven by four phase sets a quarter period apart. The lines at 10, 20 and 30 MHz then cancel between the slices, the one at 40 MHz does not, and the residual lines move to multiples of 2.5 MHz, where the extra half slots of a level rotate between the slices. The bench's blocker list will need entries near the strongest of those lines, and the fold computation stays as it is.
