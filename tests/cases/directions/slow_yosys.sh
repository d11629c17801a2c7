#!/bin/sh
# Stand-in yosys that never answers, for the time-out case
exec sleep 30
