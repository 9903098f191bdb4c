# ==============================================================================
# record.sh           CPU time of a job's shell and its children, sourced
# ==============================================================================
# times runs in the calling shell, where it sees the children. cpu_minutes
# keeps the times in the file given and prints core-minutes with two decimals;
# a file it cannot write or read gives no figure and a non-zero status.
cpu_minutes() {
    local user system
    times > "$1" || return 1
    read -r user system < <(tail -n 1 "$1") || return 1
    [[ $user =~ ^[0-9]+m[0-9.]+s$ && $system =~ ^[0-9]+m[0-9.]+s$ ]] || return 1
    to_seconds() { awk -v t="$1" 'BEGIN { split(t, part, /[ms]/); print part[1] * 60 + part[2] }'; }
    awk -v u="$(to_seconds "$user")" -v s="$(to_seconds "$system")" \
        'BEGIN { printf "%.2f", (u + s) / 60 }'
}
