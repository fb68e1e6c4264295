#!/usr/bin/env bash
# standby leakage of a prstk cell against its kit cells
set -euo pipefail

fail() { echo "standby: $*" >&2; exit 1; }

[ $# -ge 2 ] || fail "usage: standby.sh CELL KIT_CELL | standby.sh CELL KIT_CELL:PIN=NET,... [KIT_CELL:PIN=NET,...]"
cell=$1
shift
kit_args=("$@")
here=$(dirname "$0")
recipe=${STANDBY_RECIPE:-cells/$cell/recipe.toml}

for name in SIGNOFF_CORNER SIGNOFF_VDD SIGNOFF_TEMP SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST PDK_ROOT; do
    [ -n "${!name:-}" ] || fail "$name is not set"
done
for file in "$SIGNOFF_HEADER" "$SIGNOFF_NETLIST" "$recipe"; do
    [ -f "$file" ] || fail "$file: no such file"
done
kit_cells=()
for arg in "${kit_args[@]}"; do kit_cells+=("${arg%%:*}"); done
echo "standby: $cell against ${kit_cells[*]} at $SIGNOFF_CORNER in $SIGNOFF_DIR" >&2

# read the standby vector
vector=$(awk -f "$here/recipe.awk" -v want=vector "$recipe") || fail "$recipe: no standby vector"
inputs=$(awk -f "$here/recipe.awk" -v want=inputs "$recipe") || fail "$recipe: no inputs"
read -r -a pins <<<"$inputs"
[ "${#pins[@]}" -eq "${#vector}" ] || fail "$recipe: vector $vector has ${#vector} bits for ${#pins[@]} inputs"
echo "standby: vector $inputs = $vector" >&2

# list every vector of the inputs
vectors=()
for ((n = 0; n < 1 << ${#pins[@]}; n++)); do
    bits=""
    for ((i = ${#pins[@]} - 1; i >= 0; i--)); do bits="$bits$(((n >> i) & 1))"; done
    vectors+=("$bits")
done

# read the cell's outputs and functions
cell_outputs=$(awk -f "$here/recipe.awk" -v want=outputs "$recipe") || fail "$recipe: no outputs"
read -r -a outputs <<<"$cell_outputs"
declare -A cell_function cell_levels_of
cell_levels=""
for output in "${outputs[@]}"; do
    cell_function[$output]=$(awk -f "$here/recipe.awk" -v want=function -v output="$output" "$recipe") \
        || fail "$recipe: no function of $output"
    cell_levels_of[$output]=$(awk -f "$here/function.awk" -v pins="$inputs" -v expression="${cell_function[$output]}" \
        -v vectors="${vectors[*]}") || fail "$recipe: the function of $output cannot be evaluated"
    level=$(awk -f "$here/function.awk" -v pins="$inputs" -v expression="${cell_function[$output]}" -v vectors="$vector")
    cell_levels=$cell_levels$level
    echo "standby: $cell $output = ${cell_function[$output]}" >&2
done

# index of a pin in a list, or nothing
index_of() {
    local want=$1 i
    shift
    for ((i = 1; i <= $#; i++)); do
        [ "${!i}" = "$want" ] && { echo $((i - 1)); return; }
    done
}

# read each kit cell's pins from the Liberty, and map them onto the cell's
liberty=${STANDBY_LIBERTY:-$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__$SIGNOFF_CORNER.lib}
[ -f "$liberty" ] || fail "$liberty: no such file; the kit has no Liberty of corner $SIGNOFF_CORNER"
kits=${#kit_args[@]}
declare -A taken
kit_inputs=() kit_outputs=() kit_sources=() kit_names=() kit_levels=()
for ((j = 0; j < kits; j++)); do
    arg=${kit_args[$j]}
    kit=${kit_cells[$j]}
    kit_pins=$(awk -f "$here/pins.awk" -v cell="$kit" "$liberty") || fail "$liberty: the pins of $kit cannot be read"
    these_inputs=$(sed -n 's/^inputs //p' <<<"$kit_pins")
    these_outputs=$(sed -n 's/^output \([^ ]*\) .*/\1/p' <<<"$kit_pins" | tr '\n' ' ' | sed 's/ $//')
    declare -A kit_function=()
    while read -r word pin text; do
        [ "$word" = output ] && kit_function[$pin]=$text
    done <<<"$kit_pins"

    # a bare kit cell takes the cell's inputs by name and stands alone
    declare -A map=()
    if [ "$arg" = "$kit" ]; then
        [ "$kits" -eq 1 ] || fail "$kit has no pin map; with more than one kit cell, map each one's pins"
        [ "$(tr ' ' '\n' <<<"$these_inputs" | sort | tr '\n' ' ')" = "$(tr ' ' '\n' <<<"$inputs" | sort | tr '\n' ' ')" ] \
            || fail "$kit has inputs $these_inputs and $cell has $inputs; the bench sets the same vector on both"
        for pin in $these_inputs; do map[$pin]=$pin; done
    else
        entries=${arg#*:}
        [ -n "$entries" ] || fail "$arg: an empty pin map"
        IFS=, read -r -a list <<<"$entries"
        for entry in "${list[@]}"; do
            [[ "$entry" =~ ^([A-Za-z_][A-Za-z0-9_]*)=([A-Za-z_][A-Za-z0-9_]*)$ ]] || fail "$arg: map entry \"$entry\" is not PIN=NET"
            pin=${BASH_REMATCH[1]} net=${BASH_REMATCH[2]}
            [ -z "${map[$pin]:-}" ] || fail "$arg: pin $pin mapped twice"
            if [ -n "$(index_of "$pin" $these_inputs)" ]; then
                [ -n "$(index_of "$net" "${pins[@]}")" ] || fail "$arg: input $pin maps onto $net, which is not an input of $cell ($inputs)"
            elif [ -n "$(index_of "$pin" $these_outputs)" ]; then
                [ -n "$(index_of "$net" "${outputs[@]}")" ] || fail "$arg: output $pin maps onto $net, which is not an output of $cell ($cell_outputs)"
                [ -z "${taken[$net]:-}" ] || fail "$arg: $net of $cell is taken by ${taken[$net]} already"
                taken[$net]="$kit $pin"
            else
                fail "$arg: $kit has no pin $pin (inputs $these_inputs, outputs $these_outputs)"
            fi
            map[$pin]=$net
        done
        for pin in $these_inputs $these_outputs; do
            [ -n "${map[$pin]:-}" ] || fail "$arg: the map has no entry for pin $pin of $kit"
        done
    fi

    # give each vector of the cell the kit cell's own bits
    mapped=()
    for bits in "${vectors[@]}"; do
        kit_bits=""
        for pin in $these_inputs; do
            i=$(index_of "${map[$pin]}" "${pins[@]}")
            kit_bits=$kit_bits${bits:$i:1}
        done
        mapped+=("$kit_bits")
    done

    # evaluate the kit cell's outputs, and hold a mapped output to the cell's function
    declare -A per_vector=()
    for pin in $these_outputs; do
        levels=$(awk -f "$here/function.awk" -v pins="$these_inputs" -v expression="${kit_function[$pin]}" -v vectors="${mapped[*]}") \
            || fail "$liberty: the function of $kit's $pin cannot be evaluated"
        if [ -n "${map[$pin]:-}" ] && [ "$levels" != "${cell_levels_of[${map[$pin]}]}" ]; then
            fail "$arg: $kit's $pin = ${kit_function[$pin]} gives $levels over ${vectors[*]}, $cell's ${map[$pin]} gives ${cell_levels_of[${map[$pin]}]}"
        fi
        read -r -a split_levels <<<"$levels"
        for ((n = 0; n < ${#vectors[@]}; n++)); do per_vector[$n]=${per_vector[$n]:-}${split_levels[$n]}; done
        role=""
        [ -z "${map[$pin]:-}" ] || role=", as $cell's ${map[$pin]}"
        echo "standby: $kit $pin = ${kit_function[$pin]}$role" >&2
    done
    levels=""
    for ((n = 0; n < ${#vectors[@]}; n++)); do levels="$levels${levels:+ }${per_vector[$n]}"; done

    kit_inputs+=("$these_inputs")
    kit_outputs+=("$these_outputs")
    kit_sources+=("${mapped[*]}")
    kit_names+=("${kit#sky130_fd_sc_hd__}")
    kit_levels+=("$levels")
    unset map kit_function per_vector
done

# with pin maps, every output of the cell has its kit output
if [ "$kits" -gt 1 ] || [ "${kit_args[0]}" != "${kit_cells[0]}" ]; then
    for output in "${outputs[@]}"; do
        [ -n "${taken[$output]:-}" ] || fail "no kit cell's output maps onto $output of $cell"
    done
fi

# read the ports of the cell and the kit cells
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
[ -n "$(echo $cell_ports)" ] || fail "$SIGNOFF_NETLIST: a .subckt line without ports"
kit_ports=()
for kit in "${kit_cells[@]}"; do
    ports=$(ports_of "$kit") || fail "$SIGNOFF_NETLIST holds no .subckt $kit; the bench's cell list must name it"
    [ -n "$(echo $ports)" ] || fail "$SIGNOFF_NETLIST: a .subckt line without ports"
    kit_ports+=("$ports")
done

# give a port its level
level() {
    local port=$1 names=$2 bits=$3 sleep=$4 free=$5 i
    read -r -a list <<<"$names"
    for i in $free; do [ "$port" != "$i" ] || { echo free; return; }; done
    for i in "${!list[@]}"; do
        if [ "${list[$i]}" = "$port" ]; then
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
    local name=$1 subckt=$2 ports=$3 names=$4 bits=$5 sleep=$6 free=$7 note=$8 port nets="" value
    echo ""
    echo "* $subckt at $names = $bits${sleep:+, SLEEP $sleep}$note"
    for port in $ports; do
        value=$(level "$port" "$names" "$bits" "${sleep:-none}" "$free")
        nets="$nets ${name}_$port"
        [ "$value" = free ] || echo "v${name}_$port ${name}_$port 0 $value"
    done
    echo "x$name$nets $subckt"
}

# print supplies and the outputs
prints() {
    local name=$1 output supply
    for supply in vpwr vpb; do
        echo "let ${name}_i$supply = i(v${name}_$supply)"
        echo "print ${name}_i$supply"
        echo "let ${name}_v$supply = v(${name}_$supply)"
        echo "print ${name}_v$supply"
    done
    for output in $2; do
        output=$(tr '[:upper:]' '[:lower:]' <<<"$output")
        echo "let ${name}_v$output = v(${name}_$output)"
        echo "print ${name}_v$output"
    done
}

# name a kit instance
kit_instance() { [ "$kits" -eq 1 ] && echo "kit$1" || echo "kit$1_$(($2 + 1))"; }

# write the deck
deck=$SIGNOFF_DIR/standby.sp
log=$SIGNOFF_DIR/standby.log
{
    echo "* standby leakage at $SIGNOFF_CORNER"
    echo ".include \"$SIGNOFF_HEADER\""
    echo ".include \"$SIGNOFF_NETLIST\""
    instance sleep "$cell" "$cell_ports" "$inputs" "$vector" "{vdd}" "$cell_outputs" ""
    instance awake "$cell" "$cell_ports" "$inputs" "$vector" 0 "$cell_outputs" ""
    for ((j = 0; j < kits; j++)); do
        read -r -a mapped <<<"${kit_sources[$j]}"
        for ((n = 0; n < ${#vectors[@]}; n++)); do
            note=""
            [ "${kit_args[$j]}" = "${kit_cells[$j]}" ] || note=" ($inputs = ${vectors[$n]})"
            if [ "${kit_args[$j]}" = "${kit_cells[$j]}" ]; then
                instance "$(kit_instance "${vectors[$n]}" "$j")" "${kit_cells[$j]}" "${kit_ports[$j]}" "$inputs" "${vectors[$n]}" "" \
                    "${kit_outputs[$j]}" ""
            else
                instance "$(kit_instance "${vectors[$n]}" "$j")" "${kit_cells[$j]}" "${kit_ports[$j]}" "${kit_inputs[$j]}" \
                    "${mapped[$n]}" "" "${kit_outputs[$j]}" "$note"
            fi
        done
    done
    echo ""
    echo ".control"
    echo "op"
    prints sleep "$cell_outputs"
    prints awake "$cell_outputs"
    for ((j = 0; j < kits; j++)); do
        for bits in "${vectors[@]}"; do prints "$(kit_instance "$bits" "$j")" "${kit_outputs[$j]}"; done
    done
    echo ".endc"
    echo ".end"
} >"$deck"

# run ngspice, one thread
echo "standby: ngspice on $deck" >&2
status=0
(cd "$SIGNOFF_DIR" && OMP_NUM_THREADS=1 ngspice -b "$(basename "$deck")") >"$log" 2>&1 || status=$?
[ "$status" -eq 0 ] || fail "ngspice exit status $status (see $log)"
awk -f "$here/log.awk" -v temp="$SIGNOFF_TEMP" "$log" || fail "ngspice's log is not clean (see $log)"

# print figures
joined() { local IFS=$1; shift; echo "$*"; }
figures=$(awk -f "$here/figures.awk" -v vdd="$SIGNOFF_VDD" -v vector="$vector" -v vectors="${vectors[*]}" \
    -v cell_outputs="$cell_outputs" -v cell_levels="$cell_levels" -v kit_outputs="$(joined ';' "${kit_outputs[@]}")" \
    -v kit_levels="$(joined ';' "${kit_levels[@]}")" -v kit_names="${kit_names[*]}" "$log") \
    || fail "the figures of $log cannot be read"

# add the kit's Liberty at the standby vector, for context
standby_index=$(index_of "$vector" "${vectors[@]}")
same=0 total=0
for ((j = 0; j < kits; j++)); do
    read -r -a mapped <<<"${kit_sources[$j]}"
    context=$(awk -f "$here/liberty.awk" -v cell="${kit_cells[$j]}" -v pins="${kit_inputs[$j]}" \
        -v vector="${mapped[$standby_index]}" "$liberty") || fail "$liberty: the leakage of ${kit_cells[$j]} cannot be read"
    [ "$kits" -gt 1 ] || break
    same=$(awk -v a="$same" -v b="$(sed -n 's/^lib_kit_same_pw = //p' <<<"$context")" 'BEGIN { printf "%.9g", a + b }')
    total=$(awk -v a="$total" -v b="$(sed -n 's/^lib_kit_cell_leakage_pw = //p' <<<"$context")" 'BEGIN { printf "%.9g", a + b }')
done
[ "$kits" -eq 1 ] || context=$(printf 'lib_kit_same_pw = %.6g\nlib_kit_cell_leakage_pw = %.6g\n' "$same" "$total")
printf '%s\n%s\n' "$figures" "$context"
