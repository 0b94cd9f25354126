#!/usr/bin/env bash
# Prints the path of a Python that has Matplotlib, for the plots of make typ; installs it if needed:
# Debian's python3-matplotlib (as root), else a virtual environment under build/plotenv from PyPI.
# Fails with a message that says what to install if neither works.
set -u
sys_py=/usr/bin/python3
venv=build/plotenv
if [ -x "$sys_py" ] && "$sys_py" -c 'import matplotlib' >/dev/null 2>&1; then
  echo "$sys_py"; exit 0
fi
if [ -x "$venv/bin/python" ] && "$venv/bin/python" -c 'import matplotlib' >/dev/null 2>&1; then
  echo "$venv/bin/python"; exit 0
fi
if [ "$(id -u)" = 0 ] && command -v apt-get >/dev/null 2>&1; then
  echo "plots: installing Debian's python3-matplotlib" >&2
  if { apt-get update -qq && DEBIAN_FRONTEND=noninteractive apt-get install -y -qq python3-matplotlib; } >&2 \
     && "$sys_py" -c 'import matplotlib' >/dev/null 2>&1; then
    echo "$sys_py"; exit 0
  fi
  echo "plots: apt-get could not install python3-matplotlib; trying a virtual environment" >&2
fi
echo "plots: installing Matplotlib into $venv (python3 -m venv, pip)" >&2
if python3 -m venv "$venv" >&2 && "$venv/bin/python" -m pip install -q matplotlib >&2 \
   && "$venv/bin/python" -c 'import matplotlib' >/dev/null 2>&1; then
  echo "$venv/bin/python"; exit 0
fi
echo "plots: no Python with Matplotlib could be set up. Install Debian's python3-matplotlib" \
     "(apt-get install python3-matplotlib) or Matplotlib from PyPI, then run make typ again." >&2
exit 1
