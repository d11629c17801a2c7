* no_subckt: a comment and nothing else, so no cell parsed
