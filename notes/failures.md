# Design failures

Each entry: what failed, its cause, its fix. Newest last.
