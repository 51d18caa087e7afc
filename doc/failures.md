# Design failures

Each entry gives what failed, the cause and the fix.
