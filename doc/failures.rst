Design failures
===============

Each failure met while designing is kept here with its cause and its fix.

