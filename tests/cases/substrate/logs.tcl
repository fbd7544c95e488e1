# Logs of the kit's LVS deck for the verdict cases: the last lines of real
# runs of run_lvs.py (a match and a mismatch of cfgpor_1's schematic), cut
# or repeated. Each case also names whether its run left an lvsdb.

match {lvsdb 1 log {
2026-12-21 02:12:07 +0000: Memory Usage (398188K) : Starting SG13G2 LVS Comparison in strict port mode.
2026-12-21 02:12:07 +0000: Memory Usage (398188K) : flag_missing_ports enabled: missing/mislabeled top-level ports are treated as errors.
2026-12-21 02:12:07 +0000: Memory Usage (398316K) : ==========================================
2026-12-21 02:12:07 +0000: Memory Usage (398316K) : INFO : Congratulations! Netlists match.
2026-12-21 02:12:07 +0000: Memory Usage (398316K) : ==========================================
2026-12-21 02:12:07 +0000: Memory Usage (398316K) : LVS Total Run time 3.674298 seconds
}}

mismatch {lvsdb 1 log {
2026-12-21 02:02:35 +0000: Memory Usage (396316K) : Starting SG13G2 LVS Comparison in strict port mode.
2026-12-21 02:02:35 +0000: Memory Usage (396316K) : flag_missing_ports enabled: missing/mislabeled top-level ports are treated as errors.
2026-12-21 02:02:35 +0000: Memory Usage (396448K) : xxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxx
2026-12-21 02:02:35 +0000: Memory Usage (396448K) : ERROR : Netlists don't match
2026-12-21 02:02:35 +0000: Memory Usage (396448K) : xxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxx
2026-12-21 02:02:35 +0000: Memory Usage (396448K) : LVS Total Run time 4.005119 seconds
}}

truncated {lvsdb 1 log {
2026-12-21 02:12:07 +0000: Memory Usage (398188K) : Starting SG13G2 LVS Comparison in strict port mode.
2026-12-21 02:12:07 +0000: Memory Usage (398188K) : flag_missing_ports enabled: missing/mislabeled top-level ports are treated as errors.
2026-12-21 02:12:07 +0000: Memory Usage (398316K) : ==========================================
}}

twice {lvsdb 1 log {
2026-12-21 02:12:07 +0000: Memory Usage (398188K) : Starting SG13G2 LVS Comparison in strict port mode.
2026-12-21 02:12:07 +0000: Memory Usage (398188K) : flag_missing_ports enabled: missing/mislabeled top-level ports are treated as errors.
2026-12-21 02:12:07 +0000: Memory Usage (398316K) : ==========================================
2026-12-21 02:12:07 +0000: Memory Usage (398316K) : INFO : Congratulations! Netlists match.
2026-12-21 02:12:07 +0000: Memory Usage (398316K) : ==========================================
2026-12-21 02:12:07 +0000: Memory Usage (398316K) : LVS Total Run time 3.674298 seconds
2026-12-21 02:12:07 +0000: Memory Usage (398316K) : INFO : Congratulations! Netlists match.
}}

no_lvsdb {lvsdb 0 log {
2026-12-21 02:12:07 +0000: Memory Usage (398188K) : Starting SG13G2 LVS Comparison in strict port mode.
2026-12-21 02:12:07 +0000: Memory Usage (398188K) : flag_missing_ports enabled: missing/mislabeled top-level ports are treated as errors.
2026-12-21 02:12:07 +0000: Memory Usage (398316K) : ==========================================
2026-12-21 02:12:07 +0000: Memory Usage (398316K) : INFO : Congratulations! Netlists match.
2026-12-21 02:12:07 +0000: Memory Usage (398316K) : ==========================================
2026-12-21 02:12:07 +0000: Memory Usage (398316K) : LVS Total Run time 3.674298 seconds
}}
