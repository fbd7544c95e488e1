# Violations per rule in the kit deck's report of each study layout

import sys
import klayout.rdb as rdb

for path in sys.argv[1:]:
    report = rdb.ReportDatabase("")
    report.load(path)
    counts = {}
    for item in report.each_item():
        rule = report.category_by_id(item.category_id()).name()
        counts[rule] = counts.get(rule, 0) + 1
    found = ", ".join(f"{rule} {count}" for rule, count in sorted(counts.items())) or "clean"
    print(f"{path.split('/')[-2].removeprefix('drc_')}: {found}")
