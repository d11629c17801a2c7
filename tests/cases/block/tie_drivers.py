"""Tie drivers of hv_block's code."""

import sys

import odb


# Read the routed block
database = odb.dbDatabase.create()
odb.read_db(database, sys.argv[1])
block = database.getChip().getBlock()

# Print each code bit's driving instance and each driver's cell
for term in sorted(block.getBTerms(), key=lambda term: term.getName()):
    if not term.getName().startswith("code["):
        continue
    drivers = [iterm.getInst() for iterm in term.getNet().getITerms() if iterm.isOutputSignal()]
    for inst in drivers:
        print(f"{term.getName()} = {inst.getName()}")
        print(f"{inst.getName()} is {inst.getMaster().getName()}")
