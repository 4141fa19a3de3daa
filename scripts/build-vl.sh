#!/bin/sh
# Builds the Verilated control logic behind the loop model's Logic interface into one archive:
#   BUILD_DIR/gen       Verilator's C++ of rtl/sspll_ctrl.sv (class Vsspll_ctrl)
#   BUILD_DIR/obj       object files
#   BUILD_DIR/libctrl.a Verilator's code, its runtime and src/model/vl/ctrl_vl.cpp
# Usage: scripts/build-vl.sh [BUILD_DIR]   (default build/vl; the Makefile calls it)
# One core: verilator -j 1, one g++ at a time. The project's flags (-std=c++17 -O2 -Wall -Wextra)
# for the project's own file; Verilator's generated files and its runtime get -std=c++17 -O2 -w
# (the generated code is not written to be -Wextra clean).
set -eu
B=${1:-build/vl}
command -v verilator >/dev/null || { echo "error: verilator is not on PATH" >&2; exit 1; }
ROOT=$(verilator --getenv VERILATOR_ROOT)
VI="$ROOT/include"
CXX=${CXX:-g++}
PFLAGS="-std=c++17 -O2 -Wall -Wextra"
VFLAGS="-std=c++17 -O2 -w"
rm -rf "$B/gen" "$B/obj"
mkdir -p "$B/obj"
verilator --cc -Wall -j 1 rtl/sspll_ctrl.sv --top-module sspll_ctrl --prefix Vsspll_ctrl --Mdir "$B/gen"
objs=""
for f in "$B"/gen/Vsspll_ctrl*.cpp "$VI/verilated.cpp" "$VI/verilated_threads.cpp"; do
    o="$B/obj/vl_$(basename "$f" .cpp).o"
    $CXX $VFLAGS -I"$VI" -I"$VI/vltstd" -I"$B/gen" -c -o "$o" "$f"
    objs="$objs $o"
done
$CXX $PFLAGS -Isrc -isystem "$VI" -isystem "$VI/vltstd" -I"$B/gen" -c -o "$B/obj/ctrl_vl.o" src/model/vl/ctrl_vl.cpp
rm -f "$B/libctrl.a"
ar rcs "$B/libctrl.a" $objs "$B/obj/ctrl_vl.o"
echo "built $B/libctrl.a"
