# Kit not on this machine
kind = "cells"
kit = "nokit"
