#!/bin/bash
# stage NAME COMMAND...: run a build stage and print its wall time
name=$1
shift
start=$(date +%s)
"$@"
status=$?
echo "stage $name: $(( $(date +%s) - start )) s (exit $status)"
exit $status
