#!/bin/sh
# Builds tests/model/test_closed (the loop model closed around the Verilated sspll_ctrl).
# Usage: tests/model/build-closed.sh [BUILD_DIR]   (default build/closed)
#   BUILD_DIR/vl       Verilator's C++ of rtl/sspll_ctrl.sv (class Vsspll_ctrl)
#   BUILD_DIR/obj      object files
#   BUILD_DIR/test_closed  the runner
# One core: verilator -j 1, one g++ at a time. The project's flags (-std=c++17 -O2 -Wall -Wextra)
# for the project's own files; Verilator's generated files and its runtime get -std=c++17 -O2 -w
# (the generated code is not written to be -Wextra clean).
set -eu
B=${1:-build/closed}
ROOT=$(verilator --getenv VERILATOR_ROOT)
VI="$ROOT/include"
CXX=${CXX:-g++}
PFLAGS="-std=c++17 -O2 -Wall -Wextra"
VFLAGS="-std=c++17 -O2 -w"
mkdir -p "$B/obj"
verilator --cc -Wall -j 1 rtl/sspll_ctrl.sv --top-module sspll_ctrl --prefix Vsspll_ctrl --Mdir "$B/vl"
objs=""
for f in "$B"/vl/Vsspll_ctrl*.cpp "$VI/verilated.cpp" "$VI/verilated_threads.cpp"; do
    o="$B/obj/vl_$(basename "$f" .cpp).o"
    $CXX $VFLAGS -I"$VI" -I"$VI/vltstd" -I"$B/vl" -c -o "$o" "$f"
    objs="$objs $o"
done
$CXX $PFLAGS -Isrc -isystem "$VI" -isystem "$VI/vltstd" -I"$B/vl" -c -o "$B/obj/ctrl_vl.o" src/model/vl/ctrl_vl.cpp
for f in src/model/*.cpp; do
    $CXX $PFLAGS -c -o "$B/obj/model_$(basename "$f" .cpp).o" "$f"
    objs="$objs $B/obj/model_$(basename "$f" .cpp).o"
done
$CXX $PFLAGS -Isrc -c -o "$B/obj/test_closed.o" tests/model/test_closed.cpp
$CXX $PFLAGS -o "$B/test_closed" "$B/obj/test_closed.o" "$B/obj/ctrl_vl.o" $objs -pthread
echo "built $B/test_closed"
