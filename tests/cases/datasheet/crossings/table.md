| Bench | Corner | At | Row | Figure | Value | Limit | Verdict |
|---|---|---|---|---|---|---|---|
| cm_loop | ss_hot_lowrc | - | cm_stability | cm_loop.phase_margin_deg | 73.09 | at least 60 deg | met |
| lpf | ss_hot_lowrc | - | lpf_corner | lpf.fc_khz | 256.2 | at least 150, at most 250 kHz | MISSED |
| lpf | ss_hot_lowrc | temp=0 | lpf_corner_crossing | lpf.fc_khz | 265.3 | at least 150, at most 250 kHz | MISSED |
| lpf | ss_hot_lowrc | - | law | lpf.law_db | 0.9083 | at most 1 dB | met |
| vga | ss_hot_lowrc | - | vga_ampm | vga.ampm_deg | 0.079 | at most 1 deg | met |
| vga | tt_lowrc | - | (none) | - | - | - | figures printed, no row fed |

2 row figures missed.
