#!/bin/sh
# Make sure every tool the flow calls is on PATH and the kit is there; on a fresh Debian machine
# install what Debian serves. A tool still missing stops the build with one line naming it.
need="magic netgen klayout xschem ngspice tclsh python3 iverilog vvp yosys sta openroad stdbuf gnuplot"
missing=""
for t in $need; do command -v $t >/dev/null 2>&1 || missing="$missing $t"; done
if [ -n "$missing" ] && command -v apt-get >/dev/null 2>&1 && [ "$(id -u)" = 0 ]; then
    pkgs=""
    for t in $missing; do
        case $t in netgen) pkgs="$pkgs netgen-lvs";; tclsh) pkgs="$pkgs tcl";; vvp) pkgs="$pkgs iverilog";;
                   stdbuf) pkgs="$pkgs coreutils";; gnuplot) pkgs="$pkgs gnuplot-nox";; sta|openroad) ;; *) pkgs="$pkgs $t";; esac
    done
    echo "installing from Debian:$pkgs"
    apt-get update -qq >/dev/null 2>&1; apt-get install -y -qq $pkgs >/dev/null 2>&1
    missing=""
    for t in $need; do command -v $t >/dev/null 2>&1 || missing="$missing $t"; done
fi
for t in $missing; do echo "octim: required tool '$t' not found on PATH"; done
[ -z "$missing" ] || exit 1
if [ -z "$PDK_ROOT" ] || [ ! -f "$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc" ]; then
    echo "octim: the sky130A kit was not found under \$PDK_ROOT ('$PDK_ROOT')"; exit 1
fi
exit 0
