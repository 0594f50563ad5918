#!/usr/bin/env bash
set -u

here=$(cd "$(dirname "$0")" && pwd)
cd "$here/../../.."
logs=$(mktemp -d /tmp/edff_sta.XXXXXX)
passed=0
failed=0

pass() { passed=$((passed + 1)); }
fail() { echo "FAIL: $*"; failed=$((failed + 1)); }

section_text() {
  awk -v start="=== $2" '$0 == start { on = 1; next } /^=== / { on = 0 } on' "$logs/$1.log"
}

# INPUTS
kit_lib=${PDK_ROOT:-}/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v28.lib
for file in "$kit_lib" tests/cases/edff_1_stub_tt_025C_1v28.lib tests/cases/edff_1_stub_ss_n40C_1v28.lib; do
  if [ -f "$file" ]; then pass; else fail "missing $file"; fi
done

# OPENSTA RUNS
for script in stub_read case1 case5; do
  if sta -no_splash -exit "$here/$script.tcl" > "$logs/$script.log" 2>&1; then
    pass
  else
    fail "sta $script.tcl exited non-zero"
  fi
done

# YOSYS READS
for corner in tt_025C_1v28 ss_n40C_1v28; do
  log=$logs/yosys_$corner.log
  if yosys -p "read_liberty -lib tests/cases/edff_1_stub_$corner.lib" > "$log" 2>&1 \
      && grep -q "Imported 1 cell types from liberty file" "$log" \
      && ! grep -qi "warning\|error" "$log"; then
    pass
  else
    fail "yosys read of the $corner stub, see $log"
  fi
done

# WARNINGS
# Only the two set_max_delay -from edff_late/ERR commands in case5 may warn.
for script in stub_read case1; do
  if grep -qi "warning\|error" "$logs/$script.log"; then fail "$script.log has a warning or error"; else pass; fi
done
expected_warning="Warning 1554: .*'edff_late/ERR' is not a valid start point"
if [ "$(grep -ci "warning\|error" "$logs/case5.log")" = 2 ] \
    && [ "$(grep -c "$expected_warning" "$logs/case5.log")" = 2 ]; then
  pass
else
  fail "case5.log warnings differ from the two expected"
fi

# REPORT LINES
while IFS='|' read -r script section pattern; do
  [ -z "$script" ] && continue
  if [ ! -s "$logs/$script.log" ]; then
    fail "$script.log is empty"
  elif section_text "$script" "$section" | grep -Eq -- "$pattern"; then
    pass
  else
    fail "$script '$section' lacks /$pattern/"
  fi
done <<'LINES'
stub_read|stub tt_025C_1v28|^ ERR output function=IQ\^IS$
stub_read|stub tt_025C_1v28|^ D -> ERR$
stub_read|stub tt_025C_1v28|^  v -> \^$
stub_read|stub ss_n40C_1v28|^ ERR output function=IQ\^IS$
stub_read|stub ss_n40C_1v28|^ D -> ERR$
stub_read|stub ss_n40C_1v28|^  v -> \^$
case1|default setup short|^ +5\.00 +5\.00 +clock clk \(fall edge\)$
case1|default setup short|^ +1\.70 +slack \(MET\)$
case1|default setup mid|^ +5\.00 +5\.00 +clock clk \(fall edge\)$
case1|default setup mid|^ +-3\.46 +slack \(VIOLATED\)$
case1|default hold short|^ +10\.00 +10\.00 +clock clk \(rise edge\)$
case1|default hold short|^ +5\.00 +5\.00 +clock clk \(fall edge\)$
case1|default hold short|^ +7\.23 +slack \(MET\)$
case1|default hold mid|^ +5\.00 +5\.00 +clock clk \(fall edge\)$
case1|default hold mid|^ +11\.99 +slack \(MET\)$
case1|default all max|^edff_mid/D \(edff_1\) +9\.58 +8\.12 +1\.46 \(MET\)$
case1|default all min|^edff_short/D \(edff_1\) +-0\.13 +2\.35 +2\.48 \(MET\)$
case1|multicycle setup short|^ +15\.00 +15\.00 +clock clk \(fall edge\)$
case1|multicycle setup short|^ +11\.70 +slack \(MET\)$
case1|multicycle setup mid|^ +15\.00 +15\.00 +clock clk \(fall edge\)$
case1|multicycle setup mid|^ +6\.54 +slack \(MET\)$
case1|multicycle hold short|^ +10\.00 +10\.00 +clock clk \(rise edge\)$
case1|multicycle hold short|^ +15\.00 +15\.00 +clock clk \(fall edge\)$
case1|multicycle hold short|^ +-2\.77 +slack \(VIOLATED\)$
case1|multicycle hold mid|^ +15\.00 +15\.00 +clock clk \(fall edge\)$
case1|multicycle hold mid|^ +1\.99 +slack \(MET\)$
case1|multicycle all max|^edff_mid/D \(edff_1\) +9\.58 +8\.12 +1\.46 \(MET\)$
case1|multicycle all min|^edff_short/D \(edff_1\) +-0\.13 +2\.35 +2\.48 \(MET\)$
case1|multicycle hold 1|^ +5\.00 +5\.00 +clock clk \(fall edge\)$
case1|multicycle hold 1|^ +7\.23 +slack \(MET\)$
case1|to with fall_to|^    -to \[get_pins \{edff_short/D\}\] 2$
case1|to with fall_to|^edff_short/D \(edff_1\) +19\.58 +2\.35 +17\.24 \(MET\)$
case5|default collector|^ +1\.30 +10\.73 v edff_late/ERR \(edff_1\)$
case5|default collector|^ +10\.00 +10\.00 +clock clk \(rise edge\)$
case5|default collector|^ +-2\.47 +slack \(VIOLATED\)$
case5|default collector all|^collect_late/D \(sky130_fd_sc_hd__dfxtp_1\) +9\.52 +10\.83 +-1\.31 \(VIOLATED\)$
case5|default edff|^edff_late/D \(edff_1\) +9\.58 +9\.43 +0\.15 \(MET\)$
case5|false path collector|^ +0\.00 +0\.00 \^ edff_late/CLK \(edff_1\)$
case5|false path collector|^ +6\.08 +slack \(MET\)$
case5|disabled arc collector|^ +0\.00 +0\.00 \^ edff_late/CLK \(edff_1\)$
case5|disabled arc collector|^ +6\.09 +slack \(MET\)$
case5|max delay less setup collector|^Startpoint: edff_late/ERR \(internal pin\)$
case5|max delay less setup collector|^ +1\.68 +1\.68 +max_delay$
case5|max delay less setup collector|^ +-0\.05 +slack \(VIOLATED\)$
case5|max delay collector|^Startpoint: edff_late/ERR \(internal pin\)$
case5|max delay collector|^ +3\.41 +3\.41 +max_delay$
case5|max delay collector|^ +1\.68 +slack \(MET\)$
case5|max delay collector all|^collect_late/D \(sky130_fd_sc_hd__dfxtp_1\) +2\.93 +0\.00 +2\.93 \(MET\)$
case5|max delay through collector|^ +0\.00 +0\.00 \^ edff_late/CLK \(edff_1\)$
case5|max delay through collector|^ +-0\.51 +slack \(VIOLATED\)$
LINES

echo "logs in $logs"
echo "$passed passed, $failed failed"
[ "$failed" = 0 ]
