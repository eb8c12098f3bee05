"""Layout steps"""
