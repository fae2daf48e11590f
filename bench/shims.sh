# Sourced by the benchmarks. make_shims DIR LOG FIELDS: a GNU-time shim in DIR for each of
# ngspice, yosys, sta, magic and netgen; each call of the tool appends one line to LOG: tool, wall,
# user and system seconds, then FIELDS (shell text that the shim expands when it is called, e.g.
# '$PWD'), tab-separated.
make_shims() {
  local dir=$1 log=$2 fields=$3 t real
  [ -x /usr/bin/time ] || { echo "bench needs GNU time at /usr/bin/time (apt-get install time)" >&2; return 1; }
  mkdir -p "$dir"; : > "$log"
  for t in ngspice yosys sta magic netgen; do
    real=$(command -v "$t") || { echo "bench: $t not on PATH" >&2; return 1; }
    cat > "$dir/$t" <<EOF
#!/bin/sh
exec /usr/bin/time -a -o "$log" -f "$t\t%e\t%U\t%S\t$fields" "$real" "\$@"
EOF
    chmod +x "$dir/$t"
  done
}
