#!/usr/bin/env bash
# Datasheet plots of a sign-off run: tools/plots.sh RUN_FOLDER LABEL [MODEL_FOLDER]
set -euo pipefail

# gnuplot from Debian
if ! command -v gnuplot >/dev/null; then
    sudo=""
    if [ "$(id -u)" -ne 0 ]; then
        sudo="sudo"
    fi
    $sudo apt-get update -q
    $sudo env DEBIAN_FRONTEND=noninteractive apt-get install -y -q --no-install-recommends gnuplot-nox
fi

exec tclsh "$(dirname "$0")/plots.tcl" "$@"
