# Largest difference of any node between two .ic files (first the settled, then the reloaded),
# written as an ASCII rawfile with one vector, gap, which the settle script loads.
FNR == NR && $1 == ".ic" { settled[$2] = $4; next }
$1 == ".ic" && ($2 in settled) {
  difference = $4 - settled[$2]
  if (difference < 0) difference = -difference
  if (difference > gap) gap = difference
  compared++
}
END {
  if (compared == 0) exit 1
  print "Title: settle gap"
  print "Date: none"
  print "Plotname: gap"
  print "Flags: real"
  print "No. Variables: 1"
  print "No. Points: 1"
  print "Variables:"
  print "\t0\tgap\tvoltage"
  print "Values:"
  printf " 0\t%.6g\n", gap + 0
}
