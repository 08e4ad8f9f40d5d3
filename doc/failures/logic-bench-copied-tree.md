# Logic bench in a copied tree

The sign-off's fault check runs the logic bench in a copy of the project, with the copy's root on `PYTHONPATH`. There the bench stopped at once with `ImportError: cannot import name 'params' from 'model'`, naming `benches/model.py`, so the lock-detector fault gave no figure and the fault check failed (CI run of the previous version, 4475 s).

Cause: Python puts a script's own folder first on its path. The bench folder holds the model bench's script `model.py`, which hid the `model` package whenever the root was already on the path and so was not moved ahead of it.

Fix: the logic bench puts its own modules and the project's root ahead of the bench folder, and the harness always puts the root first. A run in which no case runs now fails instead of printing `failures = 0`.
