#!/usr/bin/env bash
# Run one command bench with its progress
#
# signoff sim prints a command bench's figures only when the bench ends, so this script starts it in
# the background and shows the bench's own log as it grows. Usage: follow.sh CONFIG BENCH CORNER
set -u
config=$1
bench=$2
corner=$3
started=$(date +%s)

# start from an empty run folder, so that no earlier log is followed
rm -rf build/signoff/*.sim."$bench"
mkdir -p build
signoff sim "$config" "$bench" --corner "$corner" > "build/$bench-$corner.sim.log" 2>&1 &
sim=$!

# wait for the bench to begin, then follow its log until signoff ends
log=
while [ -z "$log" ] && kill -0 "$sim" 2>/dev/null; do
	sleep 1
	log=$(ls build/signoff/*.sim."$bench"/spec/"$bench"/"$corner"/command.log 2>/dev/null | head -n 1)
done
if [ -n "$log" ]; then
	tail -n +1 -f --pid="$sim" "$log"
fi
wait "$sim"
status=$?

# report the figures and where they came from
echo
echo "signoff sim $config $bench --corner $corner:"
cat "build/$bench-$corner.sim.log"
echo "pq_ringcore is its extracted layout (build/layout/pq_ringcore.spice) and every other block its"
echo "schematic; the bench took $(( ($(date +%s) - started + 30) / 60 )) min."
exit $status
