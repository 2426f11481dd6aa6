#!/usr/bin/env bash
# the kit's PyCell library writes bondpad_code_pre.py into the temporary
# folder as KLayout starts and deletes it again, so each run is given a fresh
# folder to keep runs that start together apart
TMPDIR=$(mktemp -d) || exit 1
export TMPDIR
trap 'rm -rf "$TMPDIR"' EXIT
klayout "$@"
