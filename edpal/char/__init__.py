"""Edpal characteriser"""
