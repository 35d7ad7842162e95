#!/usr/bin/env bash
# Installs what the build and the benches use, where it is missing.
set -euo pipefail

packages=()
command -v cmake >/dev/null || packages+=(cmake)
command -v g++ >/dev/null || packages+=(g++)
command -v make >/dev/null || packages+=(make)
command -v awk >/dev/null || packages+=(gawk)
command -v stdbuf >/dev/null || packages+=(coreutils)
if [ ${#packages[@]} -gt 0 ]; then
  apt-get update -q
  DEBIAN_FRONTEND=noninteractive apt-get install -y -q "${packages[@]}"
fi

# Machine tools that no package here provides: the sign-off command, ngspice 45
# with OSDI, and the IHP SG13G2 kit under PDK_ROOT.
missing=0
for tool in ngspice signoff; do
  command -v $tool >/dev/null || { echo "setup: $tool is not on PATH" >&2; missing=1; }
done
[ -n "${PDK_ROOT:-}" ] && [ -d "$PDK_ROOT/ihp-sg13g2" ] || { echo "setup: the IHP SG13G2 kit is not under PDK_ROOT" >&2; missing=1; }
exit $missing
