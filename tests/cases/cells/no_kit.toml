# A configuration that names no kit anywhere (test input).
name = "nokit_anywhere"
