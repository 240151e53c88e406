Design notes
============

Failures met while building the converter, with their cause and fix.

No block has been simulated yet, so no design failure is recorded so far.
