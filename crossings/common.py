"""helpers shared by the crossings and drift records"""
import os
import subprocess
import threading

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PRINT_LOCK = threading.Lock()


def say(text):
    with PRINT_LOCK:
        print(text, flush=True)


def git(*args):
    return subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True).stdout.strip()


def tree_state():
    """The commit and whether the work tree differs from it."""
    return git("rev-parse", "--short", "HEAD") or "unknown", bool(git("status", "--porcelain"))
