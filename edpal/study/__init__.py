"""Cell studies"""
