#!/bin/sh
# stands in for ngspice: waits in its run folder until the test writes "release", then exits with 3
touch started
count=0
while [ ! -e release ]; do
    count=$((count + 1))
    if [ "$count" -gt 1000 ]; then
        exit 4
    fi
    sleep 0.02
done
exit 3
