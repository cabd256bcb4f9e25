Design notes
============

No design failure has been met on the joined link yet, because it has not been simulated as one circuit.
