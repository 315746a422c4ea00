"""Layout layer"""
