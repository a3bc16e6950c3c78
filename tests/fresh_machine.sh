#!/usr/bin/env bash
# Runs make (default goal: test) in a clean copy of the project, through a new virtual
# environment that holds none of the project's packages, with an empty HOME.
#
#   bash tests/fresh_machine.sh [MAKE ARGUMENTS]
#
# The copy takes the files git knows of (tracked, and untracked but not ignored) from the
# working tree, so that it equals a clean clone of a committed tree and still carries a
# patch applied to an uncommitted copy.
set -uo pipefail
source_root=$(cd "$(dirname "$0")/.." && pwd)
[ $# -gt 0 ] || set -- test

scratch=$(mktemp -d "${TMPDIR:-/tmp}/fresh_machine.XXXXXX")
trap 'rm -rf "$scratch"' EXIT

# CLEAN COPY
copy="$scratch/icetap"
mkdir -p "$copy"
if git -C "$source_root" rev-parse --is-inside-work-tree >/dev/null 2>&1; then
    while IFS= read -r -d '' path; do
        [ -e "$source_root/$path" ] || continue             # deleted in the working tree
        (cd "$source_root" && cp -P --parents "$path" "$copy") || exit 1
    done < <(git -C "$source_root" ls-files -z --cached --others --exclude-standard)
else
    tar -C "$source_root" --exclude=./.git --exclude=./.venv --exclude=./build \
        --exclude=__pycache__ -cf - . | tar -C "$copy" -xf -
fi
if [ ! -f "$copy/Makefile" ] || [ ! -f "$copy/pyproject.toml" ]; then
    echo "fresh_machine: the copy of $source_root has no Makefile or pyproject.toml" >&2
    exit 1
fi
if [ -e "$copy/.venv" ]; then
    echo "fresh_machine: the copy already holds a .venv" >&2
    exit 1
fi

# BARE ENVIRONMENT
# No pip either, so that nothing can be installed into it by mistake.
python3 -m venv --without-pip "$scratch/bare" || exit 1
if "$scratch/bare/bin/python" -c 'import pytest' 2>/dev/null \
        || "$scratch/bare/bin/python" -c 'import klayout' 2>/dev/null; then
    echo "fresh_machine: the new environment is not bare" >&2
    exit 1
fi
mkdir "$scratch/home"

# MAKE
echo "fresh_machine: make $* in $copy"
(cd "$copy" && env HOME="$scratch/home" PATH="$scratch/bare/bin:$PATH" make "$@")
status=$?
if [ $status -ne 0 ]; then
    echo "fresh_machine: make $* failed ($status)" >&2
    exit $status
fi

# COMMAND ON THE ENVIRONMENT MADE BY MAKE
if ! (cd "$copy" && HOME="$scratch/home" .venv/bin/icetap --help >/dev/null); then
    echo "fresh_machine: .venv/bin/icetap does not run after make $*" >&2
    exit 1
fi
echo "fresh_machine: make $* passed, .venv/bin/icetap runs"
