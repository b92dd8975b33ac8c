# Lock check failed on new locked limits files

The lock gained limits files for the restoration loop, the output followers and the drawn macro
(`restore.limits.toml`, `out_buffer.limits.toml` and `macro.limits.toml`). In a fresh clone with
the lock beside it, `make test` stopped at `signoff run signoff/core.toml`, whose lock check read
"3 of 5 locked files are missing or changed".

Cause: the lock check compares every locked file, on every configuration, with its copy in the
project. It does not matter that no configuration includes the new files yet.

Fix: the three files are copied into `signoff/` with `rsync -rl --exclude pending` from the lock,
and `signoff lock` then reads LOCK PASS. None of the three cells is drawn yet, so no
configuration includes them, and `signoff/pending` lists each as an open part.
