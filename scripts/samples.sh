#!/usr/bin/env bash
# Copy the main job's three conventional Liberty files into samples/, each with a header comment
# that names the command and commit that wrote it (build/lib/main_job.txt, which
# scripts/run.sh --all writes after its characterisation). Fails when that record is missing,
# when a library was written after it (by a later characterize), or when a file is 2 MB or more.
set -euo pipefail
cd "$(dirname "$0")/.."
record=build/lib/main_job.txt
[ -f "$record" ] || { echo "samples: $record is missing: run 'bash scripts/run.sh --all' first" >&2; exit 1; }
command=$(sed -n 's/^command: //p' "$record")
commit=$(sed -n 's/^commit: //p' "$record")
[ -n "$command" ] && [ -n "$commit" ] || { echo "samples: $record has no command or commit line" >&2; exit 1; }
mkdir -p samples
for corner in ff_n40C_1v95 tt_025C_1v80 ss_100C_1v60; do
    lib=build/lib/$corner.lib
    [ -f "$lib" ] || { echo "samples: $lib is missing" >&2; exit 1; }
    [ "$lib" -ot "$record" ] || { echo "samples: $lib was written after $record, not by the main job" >&2; exit 1; }
    size=$(stat -c %s "$lib")
    [ "$size" -lt 2000000 ] || { echo "samples: $lib is $size bytes, 2 MB or more" >&2; exit 1; }
    cells=$(grep -o '^    cell ("[^"]*")' "$lib" | sed 's/.*("\(.*\)")/\1/' | tr '\n' ' ')
    {
        printf '/* Sample of the conventional library at %s, a copy of build/lib/%s.lib as the main\n' "$corner" "$corner"
        printf '   job wrote it: %s at commit %s.\n' "$command" "$commit"
        printf '   Cells: %s\n' "${cells% }"
        printf '   Copied by scripts/samples.sh; the rest of the file is unchanged. */\n'
        cat "$lib"
    } > samples/$corner.lib
    echo "samples: wrote samples/$corner.lib ($size bytes of library)"
done
