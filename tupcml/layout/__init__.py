"""Layout generation in klayout.db"""
