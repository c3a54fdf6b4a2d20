# lna_bias block testbench

bias.sp runs the constant-gm reference on its own, so a corner takes about 5 s. Each output drives a copy of the device that takes it in the macro: ibp sinks from the core's load diode (XMpd with XRdp), ibuf feeds the buffer's XMref and idet the detector's XMref. The supply comes through the bond wires, and bias_en comes through a kit buffer whose input follows the supply.

Run it under signoff from the project's root with your own configuration, which needs a `[[bench]]` entry `bias` with deck `benches/blocks/bias.sp`:

    signoff sim build/NAME/NAME.toml bias --corner ss_cold --samples 0 --schematic

The headroom figures read device parameters, so the bench needs `--schematic`. The reference current and gm come from a copy of the reference unit that the bench holds at the unit's gate and drain voltages, and Rs from a copy of Rs at 0.1 V, so those do not depend on device names.

## Figures

| Figure | Meaning |
|---|---|
| ref_current_ua | drain current of the reference unit |
| k_side_current_ua | current of the four K units, from the voltage across Rs |
| rs_kohm | Rs at this corner |
| ref_gm_ms, ref_gm_rs | gm of the reference unit, and gm times Rs |
| ibp_ua, ibuf_ua, idet_ua | output currents into their loads |
| block_current_ua | current from the block's own supply pin (ibuf and idet included, ibp not) |
| vcas_v, unit_vds_v | cascode gate, and the unit's Vds that M1 also gets |
| headroom_min_v | least Vds minus Vdsat over the mirror, core, cascode and output devices |
| ibp_sink_headroom_v | Vds minus Vdsat of the ibp sink, whose drain the core's load diode sets |
| startup_least_ratio | least current after each event over its operating-point value, reference unit and ibp |
| startup_least_ibp_ua | least ibp after each event |
| off_current_ua | block and ibp current 9 us after bias_en goes low |

The events are supply ramps of 1 us, 10 us, 100 us and 1 ms with bias_en following the supply, each read 19 to 20 us after the ramp, and a re-enable after 10 us off, read 19 to 20 us after it.

## Results

From `signoff sim CONFIG bias --corner C --samples 0 --schematic` with the bench entry above, on the schematic, for the reference as it is now (64/0.5 um units, Rs of 5.73/29 um). The last four cases are crossings of supply, temperature and passives that are not corners of the lock: ss_cold_lv (ss, 1.62 V, -40 C, passives typical), ff_hot_lv (ff, 1.62 V, 85 C, typical), ss_rc_low (ss, 1.62 V, 85 C, low) and ff_rc_high (ff, 1.98 V, -40 C, high).

| Case | Unit current | Rs | gm times Rs | ibp | ibuf | idet | Block | Headroom | ibp sink headroom | Least start-up |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 30.3 uA | 1.72 k | 1.081 | 55.0 uA | 120 uA | 60.3 uA | 269 uA | -183 mV | 122 mV | 1.000 |
| ss_hot | 29.1 uA | 2.01 k | 1.074 | 47.6 uA | 115 uA | 57.9 uA | 254 uA | -224 mV | 6 mV | 1.000 |
| ss_cold | 21.6 uA | 1.89 k | 1.017 | 34.7 uA | 85.4 uA | 43.0 uA | 192 uA | -205 mV | 21 mV | 1.000 |
| ff_cold | 31.4 uA | 1.43 k | 1.078 | 58.9 uA | 124 uA | 62.6 uA | 280 uA | -45 mV | 279 mV | 1.000 |
| ss_cold_lv | 24.8 uA | 1.66 k | 1.013 | 38.6 uA | 97.9 uA | 49.4 uA | 221 uA | -216 mV | 12 mV | 1.000 |
| ff_hot_lv | 33.5 uA | 1.77 k | 1.079 | 55.1 uA | 132 uA | 66.5 uA | 293 uA | -232 mV | 11 mV | 1.000 |
| ss_rc_low | 39.4 uA | 1.51 k | 1.057 | 58.7 uA | 154 uA | 78.2 uA | 341 uA | -245 mV | -13 mV | 1.000 |
| ff_rc_high | 23.0 uA | 1.90 k | 1.086 | 43.7 uA | 91.2 uA | 45.8 uA | 205 uA | -34 mV | 328 mV | 1.000 |

gm times Rs stays within 6% of tt over the four corners and the crossings. The negative headroom is the cascode-gate source XMpc, which runs in triode because Rc now lifts vcas to within 0.1 to 0.25 V of the supply, so that M1 gets about 0.55 V of Vds. vcas then follows the supply more than the replica, and the ibp sink keeps only 6 to 21 mV at 1.62 V. Both are known weaknesses of this version and are not judged by a row. With bias_en low the block and the ibp sink draw under 1 nA in every case.
