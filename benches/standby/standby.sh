#!/usr/bin/env bash
# standby leakage of a prstk cell against a kit cell
set -euo pipefail

fail() { echo "standby: $*" >&2; exit 1; }

[ $# -eq 2 ] || fail "usage: standby.sh CELL KIT_CELL"
cell=$1
kit=$2
here=$(dirname "$0")
recipe=${STANDBY_RECIPE:-cells/$cell/recipe.toml}

for name in SIGNOFF_CORNER SIGNOFF_VDD SIGNOFF_TEMP SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST PDK_ROOT; do
    [ -n "${!name:-}" ] || fail "$name is not set"
done
for file in "$SIGNOFF_HEADER" "$SIGNOFF_NETLIST" "$recipe"; do
    [ -f "$file" ] || fail "$file: no such file"
done
echo "standby: $cell against $kit at $SIGNOFF_CORNER in $SIGNOFF_DIR" >&2

# read the standby vector
vector=$(awk -f "$here/recipe.awk" -v want=vector "$recipe") || fail "$recipe: no standby vector"
inputs=$(awk -f "$here/recipe.awk" -v want=inputs "$recipe") || fail "$recipe: no inputs"
read -r -a pins <<<"$inputs"
[ "${#pins[@]}" -eq "${#vector}" ] || fail "$recipe: vector $vector has ${#vector} bits for ${#pins[@]} inputs"
echo "standby: vector $inputs = $vector" >&2

# read the cell's output and function
cell_output=$(awk -f "$here/recipe.awk" -v want=outputs "$recipe") || fail "$recipe: no outputs"
[ "$(echo $cell_output | wc -w)" -eq 1 ] || fail "$recipe: outputs $cell_output; the bench takes a cell with one output"
cell_function=$(awk -f "$here/recipe.awk" -v want=function -v output="$cell_output" "$recipe") \
    || fail "$recipe: no function of $cell_output"

# read the kit cell's output and function from its Liberty
liberty=${STANDBY_LIBERTY:-$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__$SIGNOFF_CORNER.lib}
[ -f "$liberty" ] || fail "$liberty: no such file; the kit has no Liberty of corner $SIGNOFF_CORNER"
kit_pins=$(awk -f "$here/pins.awk" -v cell="$kit" "$liberty") || fail "$liberty: the pins of $kit cannot be read"
kit_inputs=$(sed -n 's/^inputs //p' <<<"$kit_pins")
kit_output=$(sed -n 's/^output //p' <<<"$kit_pins")
kit_function=$(sed -n 's/^function //p' <<<"$kit_pins")
[ "$(tr ' ' '\n' <<<"$kit_inputs" | sort | tr '\n' ' ')" = "$(tr ' ' '\n' <<<"$inputs" | sort | tr '\n' ' ')" ] \
    || fail "$kit has inputs $kit_inputs and $cell has $inputs; the bench sets the same vector on both"
echo "standby: $cell $cell_output = $cell_function, $kit $kit_output = $kit_function" >&2

# read both cells' ports
ports_of() {
    awk -v cell="$1" '
        { sub(/\r$/, "") }
        /^\+/ && open { sub(/^\+/, ""); line = line " " $0; next }
        open { print line; open = 0; found = 1 }
        tolower($1) == ".subckt" && tolower($2) == tolower(cell) { line = $0; open = 1 }
        END { if (open) { print line; found = 1 } ; exit !found }
    ' "$SIGNOFF_NETLIST" | awk '{ $1 = ""; $2 = ""; print }'
}
cell_ports=$(ports_of "$cell") || fail "$SIGNOFF_NETLIST holds no .subckt $cell"
kit_ports=$(ports_of "$kit") || fail "$SIGNOFF_NETLIST holds no .subckt $kit; the bench's cell list must name it"
[ -n "$(echo $cell_ports)" ] && [ -n "$(echo $kit_ports)" ] || fail "$SIGNOFF_NETLIST: a .subckt line without ports"

# give a port its level
level() {
    local port=$1 bits=$2 sleep=$3 output=$4 i
    [ "$port" != "$output" ] || { echo free; return; }
    for i in "${!pins[@]}"; do
        if [ "${pins[$i]}" = "$port" ]; then
            [ "${bits:$i:1}" = 1 ] && echo "{vdd}" || echo 0
            return
        fi
    done
    case $port in
        SLEEP) echo "$sleep" ;;
        VPWR | VPB) echo "{vdd}" ;;
        VGND | VNB) echo 0 ;;
        *) fail "port $port has no level in this bench" ;;
    esac
}

# write one instance
instance() {
    local name=$1 subckt=$2 ports=$3 bits=$4 sleep=$5 output=$6 port nets="" value
    echo ""
    echo "* $subckt at $inputs = $bits${sleep:+, SLEEP $sleep}"
    for port in $ports; do
        value=$(level "$port" "$bits" "${sleep:-none}" "$output")
        nets="$nets ${name}_$port"
        [ "$value" = free ] || echo "v${name}_$port ${name}_$port 0 $value"
    done
    echo "x$name$nets $subckt"
}

# print supplies and the output
prints() {
    local name=$1 output supply
    output=$(tr '[:upper:]' '[:lower:]' <<<"$2")
    for supply in vpwr vpb; do
        echo "let ${name}_i$supply = i(v${name}_$supply)"
        echo "print ${name}_i$supply"
        echo "let ${name}_v$supply = v(${name}_$supply)"
        echo "print ${name}_v$supply"
    done
    echo "let ${name}_v$output = v(${name}_$output)"
    echo "print ${name}_v$output"
}

# write the deck
deck=$SIGNOFF_DIR/standby.sp
log=$SIGNOFF_DIR/standby.log
vectors=()
for ((n = 0; n < 1 << ${#pins[@]}; n++)); do
    bits=""
    for ((i = ${#pins[@]} - 1; i >= 0; i--)); do bits="$bits$(((n >> i) & 1))"; done
    vectors+=("$bits")
done
cell_level=$(awk -f "$here/function.awk" -v pins="$inputs" -v expression="$cell_function" -v vectors="$vector") \
    || fail "$recipe: the function of $cell_output cannot be evaluated"
kit_levels=$(awk -f "$here/function.awk" -v pins="$inputs" -v expression="$kit_function" -v vectors="${vectors[*]}") \
    || fail "$liberty: the function of $kit's $kit_output cannot be evaluated"
{
    echo "* standby leakage at $SIGNOFF_CORNER"
    echo ".include \"$SIGNOFF_HEADER\""
    echo ".include \"$SIGNOFF_NETLIST\""
    instance sleep "$cell" "$cell_ports" "$vector" "{vdd}" "$cell_output"
    instance awake "$cell" "$cell_ports" "$vector" 0 "$cell_output"
    for bits in "${vectors[@]}"; do instance "kit$bits" "$kit" "$kit_ports" "$bits" "" "$kit_output"; done
    echo ""
    echo ".control"
    echo "op"
    prints sleep "$cell_output"
    prints awake "$cell_output"
    for bits in "${vectors[@]}"; do prints "kit$bits" "$kit_output"; done
    echo ".endc"
    echo ".end"
} >"$deck"

# run ngspice, one thread
echo "standby: ngspice on $deck" >&2
status=0
(cd "$SIGNOFF_DIR" && OMP_NUM_THREADS=1 ngspice -b "$(basename "$deck")") >"$log" 2>&1 || status=$?
[ "$status" -eq 0 ] || fail "ngspice exit status $status (see $log)"
awk -f "$here/log.awk" -v temp="$SIGNOFF_TEMP" "$log" || fail "ngspice's log is not clean (see $log)"

# print figures and Liberty context
figures=$(awk -f "$here/figures.awk" -v vdd="$SIGNOFF_VDD" -v vector="$vector" -v vectors="${vectors[*]}" \
    -v cell_output="$cell_output" -v cell_level="$cell_level" -v kit_output="$kit_output" -v kit_levels="$kit_levels" "$log") \
    || fail "the figures of $log cannot be read"
context=$(awk -f "$here/liberty.awk" -v cell="$kit" -v pins="$inputs" -v vector="$vector" "$liberty") \
    || fail "$liberty: the leakage of $kit cannot be read"
printf '%s\n%s\n' "$figures" "$context"
