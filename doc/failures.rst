Design failures
===============

Each failure met while building the circuit is kept here with its cause and the fix. Runs are
schematic unless they say otherwise.

