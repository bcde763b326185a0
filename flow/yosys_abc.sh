#!/usr/bin/env bash
set -euo pipefail

if [[ -z "${DECODER_ABC_RECORD:-}" ]]; then
  echo "flow/yosys_abc.sh: DECODER_ABC_RECORD is not set" >&2
  exit 1
fi

printf '%s\n' "$*" >>"$DECODER_ABC_RECORD"
exec yosys-abc "$@"
