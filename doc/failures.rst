.. ============================================================================
.. failures.rst                 Design failures, their causes and fixes
.. ============================================================================

Design failures
===============

Each entry records a failure met in simulation, its cause and the fix. The run
that showed it is named with each entry.

