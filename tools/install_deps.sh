#!/usr/bin/env bash
# Installs what the build needs and a fresh machine of this kind may lack (Debian packages), then
# the project's venv. Idempotent; run as root (as CI and the developers' machines are).
set -euo pipefail
need=()
[[ -f /usr/include/toml++/toml.hpp ]] || need+=(libtomlplusplus-dev)
[[ -f /usr/include/boost/polygon/polygon.hpp ]] || need+=(libboost-dev)
command -v cmake >/dev/null || need+=(cmake)
command -v g++ >/dev/null || need+=(g++)
python3 -c 'import ensurepip' 2>/dev/null || need+=(python3-venv)
if ((${#need[@]})); then
  echo "install_deps: apt-get install ${need[*]}"
  apt-get update -q >/dev/null
  DEBIAN_FRONTEND=noninteractive apt-get install -y -q "${need[@]}" >/dev/null
fi
for tool in signoff magic netgen ngspice openroad; do
  command -v $tool >/dev/null || { echo "install_deps: $tool is not on PATH; this machine cannot build Elbrix" >&2; exit 1; }
done
