# Measurement scripts

The measure package turns the ngspice raw files written by the benches into the figures that the benches report. Every command prints one `name = value` line per figure on stdout and nothing else. Diagnostics go to stderr. When a figure cannot be computed (missing or damaged raw file, missing vector, no 1 dB compression point inside the sweep) the command prints one line on stderr, prints no figure and exits with status 1.

## 1. Commands

The commands are run from the repository root as Python modules.

| Command | Figures |
| --- | --- |
| `python3 -m measure.sparams --wide sp_wide.raw --band sp_band.raw` | `s21_db`, `s11_max_db`, `s11_max_ghz`, `k_min`, `k_min_ghz`, `delta_max`, `delta_max_ghz` |
| `python3 -m measure.compression pcomp.raw [--hbt NAME=C,B,E] [--current NAME=VEC] [--table steps.csv]` | `gain_db`, `p1db_dbm`, `p1db_in_dbm`, `pae_pct`, `psat_dbm`, `idc_ma`, then `NAME_vce_dc_v`, `NAME_vce_pk_v`, `NAME_vcb_pk_v` and `NAME_ua` |
| `python3 -m measure.twotone twotone.raw --f1 2.4495e9 --f2 2.4505e9` | `pout_tone_dbm`, `im3_dbm`, `oip3_dbm` |
| `python3 -m measure.envelope enable.raw --t-en T --pav-dbm P [--before]` | `gain_db`, `settle_ns`, then `gain_off_db` |
| `python3 -m measure.residual iq.raw` | `kick_residual_mv` |
| `python3 -m measure.hbm hbm.raw [--base VEC] [--max NAME=VEC[,VEC]] [--min NAME=VEC[,VEC]] --short VEC` | `vbase_max_v`, `vbase_min_v` (from `--base`), each `NAME`, then `ipeak_a`, `rise_ns`, `decay_ns` |
| `python3 -m measure.clamp run.raw [--peak-ma NAME=COPY] [--end-ua NAME=COPY@T] [--supply-ma NAME=VEC@T] [--pp-v NAME=VEC@T] [--window-ns W]` | each `NAME`: the supply clamp's peak or mean current, a supply current or a peak-to-peak voltage |
| `python3 -m measure.clamp_probes cells.spice COPY [COPY] --out probes.cir` | none: writes the save list of the clamp's devices for the deck |
| `python3 -m measure.tankloss tankloss.raw` | `tank_loss_db`, `zin_re_ohm`, `zin_im_ohm` |

## 2. S-parameters

Both .sp sweeps must save `frequency`, `s_1_1`, `s_1_2`, `s_2_1` and `s_2_2`. S21 is interpolated linearly in magnitude at 2.45 GHz on the band sweep. The worst S11 is taken over the band sweep points from 2.40 to 2.48 GHz. K and |S11·S22 − S12·S21| are taken over both sweeps merged, from 0.1 to 10 GHz. Frequencies are reported in GHz.

## 3. Stepped-power compression

The transient must save the following vectors.

| Vector | Meaning |
| --- | --- |
| `v(pav)` | Available source power of the step in force, in dBm |
| `v(rfout)` | Output voltage across the load |
| `v(rfin)`, `i(vsense)` | RFIN pin voltage and the current into the pin |
| `v(vcc)`, `i(vvcc)` | Supply voltage and ngspice source current |
| `v(iref)`, `i(viref)` | Reference voltage and ngspice source current |

Each step is measured over its last 20 whole cycles of f0 (`--cycles`), resampled onto a uniform grid of 64 points a cycle. The small-signal gain is the mean of the first three steps. P1dB is interpolated linearly against available power between the two steps that bracket the 1 dB drop. Device stress and `--current` figures are taken over the window of the step nearest to P1dB. `idc_ma` is the VCC current of the first step. DC power includes the reference pin.

The current signs are set by options. ngspice reports a source current flowing from the + node through the source, so the current drawn from a supply is −i(v...).

| Option | Default | Meaning of the default |
| --- | --- | --- |
| `--iin-sign` | +1 | `i(vsense)` flows into the RFIN pin |
| `--ivcc-sign` | −1 | current drawn from VCC is −`i(vvcc)` |
| `--iref-sign` | −1 | current drawn from the reference source is −`i(viref)` |

The fundamental is found from linearly interpolated samples, which lowers its amplitude by about (π/N)²/3 for N raw points a cycle. The bench time step should be at most 1/50 of the carrier period, so that this error stays below 0.02 dB.

## 4. Two-tone, envelope and residual

The two-tone window is the longest whole number of beat periods 1/(f2 − f1) within `--window-s` (1 µs by default) at the end of the run. The envelope is the fundamental power in consecutive windows of 4 cycles after the EN edge, and `settle_ns` is interpolated between window centres, so its resolution is about one window. The residual is the RMS of `v(rfout)` about its mean over the last 5 ns (`--window-ns`).

## 5. Zaps and the supply clamp

Every zap testbench also runs the standard HBM network into a short, and `measure.hbm` voids the run when that current's peak (0.60 to 0.74 A), 10-90 % rise (2 to 10 ns) or decay to 36.8 % (130 to 170 ns) leaves the standard's window. Each `--max` and `--min` figure is the extreme over all the vectors that it names, so one figure covers both polarities.

Magic numbers the extracted MOS devices in no fixed order, so a testbench cannot name the supply clamp's devices in advance. `measure.clamp_probes` reads the cells that signoff wrote for the run, finds every MOS device of the core whose channel has one end on vcc (only the clamp's devices have one), and writes an ngspice command file that defines `$clamp_probes`, the drain current `[ide]` of each. PSP reports that current in its own orientation, so the sum over a copy's devices is the clamp's current whichever end Magic names the drain. `measure.clamp` takes the magnitude of that sum, its peak over the run or its mean over the window that ends at T, and fails when a copy has no probe.
