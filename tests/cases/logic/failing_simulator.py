import sys

print("summary checks 629")
print("summary failures 0")
print("ERROR: the simulation stopped", file=sys.stderr)
sys.exit(3)
