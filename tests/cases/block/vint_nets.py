"""Don't-touch marks of hv_block's V_int nets."""

import sys

import odb


# Read the routed block
database = odb.dbDatabase.create()
odb.read_db(database, sys.argv[1])
block = database.getChip().getBlock()

# Print each V_int input port's net and its mark
for term in sorted(block.getBTerms(), key=lambda term: term.getName()):
    if term.getName().startswith("low["):
        print(f"{term.getName()} dont_touch = {term.getNet().isDoNotTouch()}")
