#!/usr/bin/env bash
# The sequencer's self-checking bench: failures = N
exec bash "$(dirname "${BASH_SOURCE[0]}")/icarus.sh" sequencer_tb failures
