#!/usr/bin/env bash
# Every configuration's sign-off, from the project's root. The whole sensor (signoff/cacrel.toml)
# runs in the foreground with signoff's own job count; the drawn blocks' configurations run one
# after the other beside it on two job slots, so that they use the cores that the whole sensor's
# last and longest bench (start-up at fast_hot) leaves idle. Their output is held in build/ and
# printed when they end. Exits non-zero when any configuration fails or gives no exit code.
set -u
cd "$(dirname "$0")/.."
mkdir -p build
main=signoff/cacrel.toml
side=()
for config in signoff/*.toml; do
    case "$config" in
        *.limits.toml|"$main") ;;
        *) side+=("$config") ;;
    esac
done
for config in "${side[@]}"; do
    rm -f "build/$(basename "$config" .toml).signoff.out" "build/$(basename "$config" .toml).signoff.rc"
done

(
    for config in "${side[@]}"; do
        name=$(basename "$config" .toml)
        signoff run "$config" -j 2 > "build/$name.signoff.out" 2>&1
        echo $? > "build/$name.signoff.rc"
    done
) &
beside=$!

status=0
signoff run "$main" || status=1
wait "$beside"

for config in "${side[@]}"; do
    name=$(basename "$config" .toml)
    echo "== $config (run beside $main)"
    cat "build/$name.signoff.out" 2>/dev/null || echo "no output from signoff run $config"
    code=$(cat "build/$name.signoff.rc" 2>/dev/null || echo none)
    if [ "$code" != 0 ]; then
        echo "signoff run $config ended with exit code $code"
        status=1
    fi
done
exit $status
