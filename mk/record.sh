# ==============================================================================
# record.sh           CPU time of a job's shell and its children, sourced
# ==============================================================================
# times runs in the calling shell, where it sees the children; prints
# core-minutes with one decimal and keeps the times in the file given.
cpu_minutes() {
    times > "$1"
    local user system
    read -r user system < <(tail -n 1 "$1")
    to_seconds() { awk -v t="$1" 'BEGIN { split(t, part, /[ms]/); print part[1] * 60 + part[2] }'; }
    awk -v u="$(to_seconds "$user")" -v s="$(to_seconds "$system")" \
        'BEGIN { printf "%.1f", (u + s) / 60 }'
}
