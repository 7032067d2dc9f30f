# Sourced by the output checks: their tools, files and the libraries they judge. Each check
# defines fail, root and corners before it sources this file.

# require_tools TOOL... then require_files FILE..., each failing the check on the first missing one
require_tools() {
    local tool
    for tool in "$@"; do
        command -v "$tool" > /dev/null || fail "$tool is not on PATH"
    done
}

require_files() {
    local file
    for file in "$@"; do
        [ -f "$file" ] || fail "no file $file"
    done
}

# ctest passes the ot-setuphold binary first, which the checks do not use. Further arguments
# name libraries in place of build/lib/CORNER.lib for the three corners. Fills libraries.
written_libraries() {
    libraries=()
    local library corner
    if [ $# -gt 1 ]; then
        for library in "${@:2}"; do libraries+=("$(realpath -m "$library")"); done
    else
        for corner in $corners; do libraries+=("$root/build/lib/$corner.lib"); done
    fi
}
