Design failures
===============

Each entry gives what failed, its cause and the fix.
