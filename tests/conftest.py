# SPDX-License-Identifier: Apache-2.0
"""Puts the project's root on sys.path so that the tests import model.*, channels.* and benches.*."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
