#!/usr/bin/env bash
set -euo pipefail

root=$(pwd)
out=build/logic
logs=${SIGNOFF_DIR:-$out}
mkdir -p "$out" "$logs"

for tool in iverilog vvp cmake verilator; do
  command -v $tool >/dev/null || { echo "logic: $tool is not on PATH" >&2; exit 1; }
done

# figure NAME LOG: the one integer printed as 'NAME = N' in LOG
figure() {
  local name equals value rest values=()
  while read -r name equals value rest || [ -n "$name" ]; do
    [[ $name == "$1" && $equals == "=" && $value =~ ^[0-9]+$ && -z $rest ]] && values+=("$value")
  done < "$2"
  [ ${#values[@]} = 1 ] || { echo "logic: no single '$1 = N' line in $2" >&2; return 1; }
  echo "${values[0]}"
}

# RESET TEST
iverilog -g2012 -o $out/reset_tb.vvp rtl/*.sv tests/logic/reset_tb.sv
vvp -n $out/reset_tb.vvp > "$logs/reset_tb.log"
unknown=$(figure unknown_outputs "$logs/reset_tb.log")
echo "unknown_outputs = $unknown"

# UNIT BENCH
iverilog -g2012 -o $out/logic_tb.vvp rtl/*.sv tests/logic/logic_tb.sv
vvp -n $out/logic_tb.vvp > "$logs/logic_tb.log"
unit=$(figure failures "$logs/logic_tb.log")
echo "unit_failures = $unit"

# LOOP MODEL AROUND THE RTL
# The model verilates rtl/ when it is built, so logiccheck is rebuilt from this
# tree. A copied project keeps a build cache that names the original sources,
# and then gets a build folder of its own.
tree=build
home=$(sed -n 's/^CMAKE_HOME_DIRECTORY:INTERNAL=//p' build/CMakeCache.txt 2>/dev/null || true)
if [ "$home" != "$root" ]; then
  tree=$out/cmake
  home=$(sed -n 's/^CMAKE_HOME_DIRECTORY:INTERNAL=//p' $tree/CMakeCache.txt 2>/dev/null || true)
  [ "$home" = "$root" ] || rm -rf $tree
  cmake -S . -B $tree -DCMAKE_BUILD_TYPE=Release > "$logs/cmake.log"
fi
cmake --build $tree --target logiccheck -j2 >> "$logs/cmake.log"

status=0
$tree/bin/logiccheck tests/cases/logic_cases.txt > "$logs/logiccheck.log" 2>&1 || status=$?
model=$(figure failures "$logs/logiccheck.log") || { tail -5 "$logs/logiccheck.log" >&2; exit 1; }
if [ $status -ne 0 ] && { [ $status -ne 1 ] || [ "$model" = 0 ]; }; then
  echo "logic: logiccheck ended with status $status" >&2
  exit 1
fi
echo "model_failures = $model"
echo "failures = $((model + unit))"
