#!/usr/bin/env bash
# Run a command and print the bench logs' new lines as they come, since signoff prints a bench's output only
# when the bench ends. Each line stands behind its log's folder under FOLDER.
# usage: tools/follow_logs.sh FOLDER COMMAND [ARGUMENTS...]
set -uo pipefail

if [ "$#" -lt 2 ]; then
    echo "usage: $0 FOLDER COMMAND [ARGUMENTS...]" >&2
    exit 2
fi
folder="$1"
shift

# signoff empties the folder itself; empty it first, so that no line of an earlier run is shown
rm -rf "$folder"
"$@" &
pid=$!

declare -A shown
show_new() {
    local log name total
    [ -d "$folder" ] || return 0
    while IFS= read -r log; do
        name="${log#"$folder"/}"
        name="${name%/*}"
        total=$(wc -l < "$log")
        if [ "$total" -gt "${shown[$log]:-0}" ]; then
            sed -n "$(( ${shown[$log]:-0} + 1 )),${total}p" "$log" | sed "s|^|  ${name}: |"
            shown[$log]=$total
        fi
    done < <(find "$folder" -name command.log -type f 2>/dev/null | sort)
}

while kill -0 "$pid" 2>/dev/null; do
    sleep 5
    show_new
done
wait "$pid"
status=$?
show_new
exit "$status"
