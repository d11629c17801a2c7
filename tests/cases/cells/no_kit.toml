# No kit named
name = "nokit_anywhere"
