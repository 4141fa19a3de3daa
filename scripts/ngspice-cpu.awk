# The CPU time of the ngspice run that calls it, as a figure: a sign-off deck's .control ends with
#   shell awk -f $ROOT/scripts/ngspice-cpu.awk
# (signoff writes the project's root for $ROOT), and the line "cpu_s = N" lands in the run's log
# beside the deck's other figures. N is the ngspice process's user plus system time so far, in
# seconds, from /proc/PID/stat (fields 14 and 15, in the kernel's USER_HZ of 100 ticks a second):
# the nearest ancestor of this awk whose command is ngspice (awk runs under ngspice's shell). With
# no such process it prints an error line and no figure, so the figure is missing, never zero.
# (A newline comes first: ngspice may leave its progress line open with a carriage return.)
BEGIN {
  p = "self"
  for (k = 0; k < 8; k++) {
    f = "/proc/" p "/stat"
    if ((getline s < f) <= 0) break
    close(f)
    # the command sits in parentheses and may hold spaces: the fields after it start at ") "
    i = index(s, ") ")
    comm = substr(s, index(s, "(") + 1, i - index(s, "(") - 1)
    n = split(substr(s, i + 2), a, " ")
    # after the command: a[1] state, a[2] ppid, ..., a[12] utime, a[13] stime (fields 14 and 15)
    if (comm == "ngspice") { printf "\ncpu_s = %.1f\n", (a[12] + a[13]) / 100; exit 0 }
    p = a[2]
    if (p <= 1) break
  }
  print "error: ngspice-cpu.awk found no ngspice process among its ancestors" > "/dev/stderr"
  exit 1
}
