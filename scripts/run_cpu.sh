# CPU time of the ngspice run that calls this
# A deck's last control line runs it (shell sh $ROOT/scripts/run_cpu.sh), so the
# run's own log carries its CPU for the cost table of scripts/ci_cost.py.
pid=$PPID
while [ "$pid" -gt 1 ] && [ "$(cat /proc/$pid/comm)" != ngspice ]; do
  pid=$(awk '{print $4}' /proc/$pid/stat)
done
if [ "$pid" -le 1 ]; then
  echo "cpu: no ngspice process above this shell"
  exit 1
fi
awk -v tick="$(getconf CLK_TCK)" '{printf "cpu: %.1f s\n", ($14 + $15) / tick}' /proc/$pid/stat
