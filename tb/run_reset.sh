#!/usr/bin/env bash
# The sequencer's reset test: unknown_outputs = N, high_outputs = N
exec bash "$(dirname "${BASH_SOURCE[0]}")/icarus.sh" reset_tb unknown_outputs high_outputs
